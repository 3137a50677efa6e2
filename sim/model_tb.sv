`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD = 50.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real SINE_STEP = 0.25;
    localparam int  LATENCY = 5;

    logic        clk = 1'b0;
    logic        pd = 1'b0;
    logic        test = 1'b0;
    logic [1:0]  force_code = 2'b00;
    logic [3:0]  trim = 4'd2;
    real         vin = 0.0;
    logic [7:0]  dout;
    logic [13:0] rawout;

    string stimulus_path, code_path;
    int    stimulus_file, code_file;
    int    count, trim_code;
    real   levels [];
    int    test_levels [], force_levels [], pd_levels [];
    real   sine_amplitude, sine_cycles, sine_phase;
    int    sine_first, sine_count;
    int    edges = 0;

    birsta_model dut (
        .CLK(clk), .PD(pd), .TEST(test), .FORCE(force_code), .TRIM(trim), .VIN(vin),
        .DOUT(dout), .RAWOUT(rawout)
    );

    function automatic real edge_time(int sample);
        return FIRST_EDGE + sample * PERIOD;
    endfunction

    function automatic bit in_sine(int sample);
        return sine_count > 0 && sample >= sine_first && sample < sine_first + sine_count;
    endfunction

    // stimulus
    initial begin
        int  fields, test_level, force_level, pd_level;
        real level;
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "missing +stimulus=FILE");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "missing +codes=FILE");
        if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 15)
            $fatal(1, "missing or wrong +trim=0..15");
        trim = 4'(trim_code);

        stimulus_file = $fopen(stimulus_path, "r");
        if (stimulus_file == 0)
            $fatal(1, "cannot open %s", stimulus_path);
        if ($fscanf(stimulus_file, "%d\n", count) != 1 || count < 1)
            $fatal(1, "%s: first line must be the sample count", stimulus_path);
        fields = $fscanf(stimulus_file, "%f %f %f %d %d\n", sine_amplitude, sine_cycles, sine_phase, sine_first, sine_count);
        if (fields != 5)
            $fatal(1, "%s: second line must be 'amplitude cycles phase first count' of the sine", stimulus_path);
        levels = new[count];
        test_levels = new[count];
        force_levels = new[count];
        pd_levels = new[count];
        for (int n = 0; n < count; n++) begin
            fields = $fscanf(stimulus_file, "%f %d %d %d\n", level, test_level, force_level, pd_level);
            if (fields != 4 || test_level < 0 || test_level > 1 || force_level < 0 || force_level > 3 || pd_level < 0 || pd_level > 1)
                $fatal(1, "%s: sample %0d is not 'vin test force pd' with test and pd 0 or 1 and force 0 to 3", stimulus_path, n);
            levels[n] = level;
            test_levels[n] = test_level;
            force_levels[n] = force_level;
            pd_levels[n] = pd_level;
        end
        $fclose(stimulus_file);
        code_file = $fopen(code_path, "w");
        if (code_file == 0)
            $fatal(1, "cannot write %s", code_path);

        // a short power-down clears the logic
        vin = levels[0];
        test = test_levels[0] == 1;
        force_code = 2'(force_levels[0]);
        #0.05 pd = 1'b1;
        #0.1 pd = pd_levels[0] == 1;

        fork
            drive_pins();
            drive_sine();
        join
    end

    // input during the previous amplify phase, PD before the edge, control pins just after it
    task automatic drive_pins();
        for (int n = 1; n < count; n++) begin
            #(edge_time(n) - 0.4 * PERIOD - $realtime);
            if (!in_sine(n))
                vin = levels[n];
            #(0.2 * PERIOD);
            pd = pd_levels[n] == 1;
            #(0.2 * PERIOD + 2.0);
            test = test_levels[n] == 1;
            force_code = 2'(force_levels[n]);
        end
    endtask

    // a continuous sine while stage 1 tracks, each step holding the value at its centre,
    // so the sampling instants at the falling edges fall mid-step
    task automatic drive_sine();
        real instant;
        for (int n = sine_first; n < sine_first + sine_count; n++) begin
            for (real t = edge_time(n); t < edge_time(n) + PERIOD / 2 + SINE_STEP; t += SINE_STEP) begin
                #(t - SINE_STEP / 2 - $realtime);
                instant = (t - edge_time(sine_first) - PERIOD / 2) / PERIOD;
                vin = sine_amplitude * $cos(2.0 * 3.14159265358979 * sine_cycles * instant + sine_phase);
            end
        end
    endtask

    // rising edge n starts the sampling phase of sample n
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // codes after every rising edge
    always @(posedge clk) begin
        #1;
        $fdisplay(code_file, "%0d %0d %0d", edges, dout, rawout);
        edges++;
        if (edges == count + LATENCY) begin
            $fclose(code_file);
            $display("model_edges = %0d", edges);
            $finish;
        end
    end

endmodule
