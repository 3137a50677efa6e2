`timescale 1ps/1ps

module decode_tb;

    logic        clk, pd, test;
    logic [5:0]  dh, dl;
    logic [2:0]  flash;
    logic [7:0]  dout;
    logic [13:0] rawout;

    string  vector_path, code_path;
    int     vector_file, code_file;
    int     step_ps;
    int     line_number = 0;
    int     edges = 0;
    longint edge_time;

    birsta_logic dut (.*);

    function automatic logic [5:0] bits(string token, int width);
        logic [5:0] value = '0;
        if (token.len() != width)
            $fatal(1, "%s: line %0d: field '%s' is not %0d digits", vector_path, line_number, token, width);
        for (int i = 0; i < width; i++) begin
            if (token[i] != "0" && token[i] != "1")
                $fatal(1, "%s: line %0d: field '%s' is not binary", vector_path, line_number, token);
            value = {value[4:0], token[i] == "1"};
        end
        return value;
    endfunction

    // record after the outputs have settled
    always @(posedge clk) begin
        edge_time = $time;
        #1;
        if ($isunknown(dout) || $isunknown(rawout))
            $fatal(1, "unknown output at the rising edge at %0d ps (dout=%b rawout=%b)", edge_time, dout, rawout);
        $fdisplay(code_file, "%0d %0d %0d", edge_time, dout, rawout);
        edges++;
    end

    initial begin
        string line, clock_field, pd_field, test_field, high_field, low_field, flash_field, extra;
        int    count;

        if (!$value$plusargs("vectors=%s", vector_path))
            $fatal(1, "missing +vectors=FILE");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "missing +codes=FILE");

        vector_file = $fopen(vector_path, "r");
        if (vector_file == 0)
            $fatal(1, "cannot open %s", vector_path);
        code_file = $fopen(code_path, "w");
        if (code_file == 0)
            $fatal(1, "cannot write %s", code_path);

        // first line is the step in ps
        line_number = 1;
        if ($fgets(line, vector_file) == 0 || $sscanf(line, "%d", step_ps) != 1 || step_ps < 2)
            $fatal(1, "%s: first line must be the time step in ps", vector_path);

        while ($fgets(line, vector_file) != 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s %s %s", clock_field, pd_field, test_field,
                            high_field, low_field, flash_field, extra);
            if (count != 6)
                $fatal(1, "%s: line %0d: expected 6 fields, found %0d", vector_path, line_number, count);

            // data first, then the clock, in the same time step
            pd    = bits(pd_field, 1);
            test  = bits(test_field, 1);
            dh    = bits(high_field, 6);
            dl    = bits(low_field, 6);
            flash = bits(flash_field, 3);
            clk   = bits(clock_field, 1);
            #(step_ps);
        end

        $fclose(vector_file);
        $fclose(code_file);
        if (edges == 0)
            $fatal(1, "%s: no rising clock edge", vector_path);
        $display("decode_edges = %0d", edges);
        $finish;
    end

endmodule
