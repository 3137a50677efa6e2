`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic        test = 1'b0;
    logic [5:0]  dh = 6'b101101;
    logic [5:0]  dl = 6'b110011;
    logic [2:0]  flash = 3'b011;
    logic [7:0]  dout;
    logic [13:0] rawout;

    int unknown_outputs = 0;
    int pd_clear_failures = 0;
    int checked_edges = 0;
    logic [15:0] lfsr = 16'hace1;

    birsta_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // pseudo-random decisions, changed away from both capture edges
    always @(posedge clk) begin
        #(PERIOD / 4);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dh = lfsr[5:0];
        dl = lfsr[11:6] | lfsr[5:0];
        flash = lfsr[14:12];
    end

    task automatic check_edge();
        #1;
        checked_edges++;
        if (pd) begin
            if (dout !== 8'd0 || rawout !== 14'd0) begin
                pd_clear_failures++;
                $display("pd high but outputs not clear at %0.1f ns: dout=%b rawout=%b", $realtime, dout, rawout);
            end
        end else if ($isunknown(dout) || $isunknown(rawout)) begin
            unknown_outputs++;
            $display("unknown output at %0.1f ns: dout=%b rawout=%b", $realtime, dout, rawout);
        end
    endtask

    always @(clk) check_edge();

    initial begin
        // power-down for two periods, released clear of any clock edge
        #(2 * PERIOD + PERIOD / 8);
        pd = 1'b0;

        // run with test toggled
        repeat (20) begin
            @(negedge clk);
            #(PERIOD / 8);
            test = ~test;
            @(posedge clk);
        end

        // asynchronous clear in the middle of a phase
        @(posedge clk);
        #(PERIOD / 8);
        pd = 1'b1;
        #1;
        if (dout !== 8'd0 || rawout !== 14'd0) begin
            pd_clear_failures++;
            $display("pd did not clear the outputs at once at %0.1f ns", $realtime);
        end
        repeat (4) @(posedge clk);
        #(PERIOD / 8);
        pd = 1'b0;
        repeat (8) @(posedge clk);
        #2;

        if (checked_edges < 60)
            $fatal(1, "only %0d edges checked", checked_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("pd_clear_failures = %0d", pd_clear_failures);
        $finish;
    end

endmodule
