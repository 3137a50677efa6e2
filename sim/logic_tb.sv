`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 50.0;
    localparam real FIRST_EDGE = 5.0;
    localparam int  LATENCY = 5;
    localparam real LSB = 1.0 / 256;

    // plan
    localparam int SETTLE = 8;
    localparam int SINE = 256;
    localparam int RAMP = 600;
    localparam int RANDOM = 300;
    localparam int FORCED = 240;
    localparam int SAMPLES = SETTLE + SINE + RAMP + RANDOM + FORCED;
    localparam int PD_FIRST = SETTLE + SINE + RAMP + RANDOM / 2;
    localparam int PD_PERIODS = 4;

    logic        clk = 1'b0;
    logic        pd = 1'b0;
    logic        test_normal = 1'b0, test_tested = 1'b1;
    logic [1:0]  force_normal = 2'b00, force_tested = 2'b00;
    logic [3:0]  trim = 4'd2;
    real         vin = 0.0;
    logic [7:0]  dout_normal, dout_tested;
    logic [13:0] rawout_normal, rawout_tested;

    // one model in each mode, on the same input and noise seed
    birsta_model normal (
        .CLK(clk), .PD(pd), .TEST(test_normal), .FORCE(force_normal), .TRIM(trim), .VIN(vin),
        .DOUT(dout_normal), .RAWOUT(rawout_normal)
    );

    birsta_model tested (
        .CLK(clk), .PD(pd), .TEST(test_tested), .FORCE(force_tested), .TRIM(trim), .VIN(vin),
        .DOUT(dout_tested), .RAWOUT(rawout_tested)
    );

    real        levels [0:SAMPLES-1];
    logic [1:0] forces [0:SAMPLES-1];
    logic [1:0] ignored_forces [0:SAMPLES-1];

    // decisions of every sample, read off the model's decision nets
    logic [1:0] pairs [0:1][0:SAMPLES-1][1:6];
    logic [1:0] counts [0:1][0:SAMPLES-1];
    int         recorded [0:1][0:SAMPLES-1];
    int         first_clean_edge = 0;

    int failures = 0;
    int dout_checks = 0, rawout_checks = 0, mode_checks = 0, force_checks = 0, transfer_checks = 0, pd_checks = 0;

    function automatic real edge_time(int sample);
        return FIRST_EDGE + sample * PERIOD;
    endfunction

    function automatic int edge_index(realtime at);
        return int'($floor((at - FIRST_EDGE) / PERIOD + 0.5));
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // inputs: sine, ramp beyond both ends, random, random with every force code
    initial begin
        int seed;
        seed = 17;
        for (int n = 0; n < SAMPLES; n++) begin
            forces[n] = 2'b00;
            ignored_forces[n] = 2'($unsigned($random(seed)));
            if (n < SETTLE)
                levels[n] = 1.0e-3;
            else if (n < SETTLE + SINE)
                levels[n] = 0.49 * $sin(2.0 * 3.14159265358979 * 13.0 * (n - SETTLE) / SINE + 0.2);
            else if (n < SETTLE + SINE + RAMP)
                levels[n] = -0.52 + 1.04 * (n - SETTLE - SINE) / (RAMP - 1);
            else
                levels[n] = 1.1 * ($unsigned($random(seed)) % 1000000) / 1.0e6 - 0.55;
            if (n >= SAMPLES - FORCED)
                forces[n] = 2'(n);
        end
    end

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

    // pins: input during the previous amplify phase, force codes just after the sampling edge
    initial begin
        #0.05 pd = 1'b1;
        #0.1 pd = 1'b0;
        vin = levels[0];
        for (int n = 1; n < SAMPLES + LATENCY; n++) begin
            #(edge_time(n) - 0.4 * PERIOD - $realtime);
            if (n < SAMPLES)
                vin = levels[n];
            #(0.4 * PERIOD + 2.0);
            force_tested = n < SAMPLES ? forces[n] : 2'b00;
            force_normal = n < SAMPLES ? ignored_forces[n] : 2'b00;
        end
    end

    // power-down in the middle of CLK high, released before an edge
    initial begin
        #(edge_time(PD_FIRST) + PERIOD / 8);
        pd = 1'b1;
        #1;
        pd_checks++;
        if (dout_normal !== 8'd0 || rawout_normal !== 14'd0 || dout_tested !== 8'd0 || rawout_tested !== 14'd0)
            fail("PD did not clear the outputs at once");
        #(edge_time(PD_FIRST + PD_PERIODS) - 0.2 * PERIOD - $realtime);
        pd = 1'b0;
    end

    // a sample counts only if its sampling phase starts after PD falls
    always @(posedge pd)
        first_clean_edge = 1 << 30;
    always @(negedge pd)
        first_clean_edge = int'($ceil(($realtime - FIRST_EDGE) / PERIOD));

    // record mid-phase: even stages decide at the rising edge, odd stages and the flash at the falling edge
    task automatic record_rising(int model, int m, logic [5:0] dh, logic [5:0] dl);
        for (int j = 1; j <= 3; j++)
            if (m - j >= 0 && m - j < SAMPLES) begin
                pairs[model][m - j][2 * j] = {dh[2 * j - 1], dl[2 * j - 1]};
                recorded[model][m - j]++;
            end
    endtask

    task automatic record_falling(int model, int m, logic [5:0] dh, logic [5:0] dl, logic [2:0] flash);
        for (int j = 0; j <= 2; j++)
            if (m - j >= 0 && m - j < SAMPLES) begin
                pairs[model][m - j][2 * j + 1] = {dh[2 * j], dl[2 * j]};
                recorded[model][m - j]++;
            end
        if (m - 3 >= 0 && m - 3 < SAMPLES) begin
            counts[model][m - 3] = 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);
            recorded[model][m - 3]++;
        end
    endtask

    always @(posedge clk) begin
        int m;
        m = edge_index($realtime);
        #(PERIOD / 4);
        record_rising(0, m, normal.dh, normal.dl);
        record_rising(1, m, tested.dh, tested.dl);
    end

    always @(negedge clk) begin
        int m;
        m = edge_index($realtime - PERIOD / 2);
        #(PERIOD / 4);
        record_falling(0, m, normal.dh, normal.dl, normal.flash);
        record_falling(1, m, tested.dh, tested.dl, tested.flash);
    end

    // independent decode: DOUT = 126 + sum D_k 2^(7-k) + F
    function automatic int expected_code(int model, int n);
        int code;
        code = 126 + counts[model][n];
        for (int k = 1; k <= 6; k++)
            code += (int'(pairs[model][n][k][1]) + int'(pairs[model][n][k][0]) - 1) * (1 << (7 - k));
        return code;
    endfunction

    function automatic logic [13:0] expected_raw(int model, int n);
        logic [13:0] word = '0;
        for (int k = 1; k <= 6; k++)
            word[15 - 2 * k -: 2] = pairs[model][n][k];
        word[1:0] = counts[model][n];
        return word;
    endfunction

    task automatic check_model(int model, int m, logic [7:0] dout, logic [13:0] rawout, logic test);
        int n;
        n = m - LATENCY;
        if (pd) begin
            pd_checks++;
            if (dout !== 8'd0 || rawout !== 14'd0)
                fail($sformatf("model %0d: outputs %0d %b while PD is high", model, dout, rawout));
            return;
        end
        if (n < 0 || n >= SAMPLES || n < first_clean_edge)
            return;
        if (recorded[model][n] != 7) begin
            fail($sformatf("model %0d: sample %0d has %0d of its 7 decisions", model, n, recorded[model][n]));
            return;
        end
        dout_checks++;
        if (dout !== 8'(expected_code(model, n)))
            fail($sformatf("model %0d: sample %0d DOUT %0d, decisions give %0d", model, n, dout, expected_code(model, n)));
        rawout_checks++;
        if (rawout !== (test ? expected_raw(model, n) : 14'd0))
            fail($sformatf("model %0d: sample %0d RAWOUT %b, expected %b", model, n, rawout,
                           test ? expected_raw(model, n) : 14'd0));
    endtask

    task automatic check_modes(int n);
        int ideal;
        if (pd || n < 0 || n >= SAMPLES || n < first_clean_edge)
            return;

        // a forced D1 reaches the decision net
        if (forces[n] != 2'b00) begin
            force_checks++;
            if (pairs[1][n][1] !== {forces[n][1] & forces[n][0], forces[n][1]})
                fail($sformatf("sample %0d: force %b gave D1 pair %b", n, forces[n], pairs[1][n][1]));
            return;
        end

        // with nothing forced, both modes give the same code, and that of an ideal quantiser
        mode_checks++;
        if (dout_normal !== dout_tested)
            fail($sformatf("sample %0d: DOUT %0d in normal mode, %0d in test mode", n, dout_normal, dout_tested));
        ideal = int'($floor(levels[n] / LSB + 128.0));
        ideal = ideal < 0 ? 0 : ideal > 255 ? 255 : ideal;
        if (levels[n] / LSB + 128.0 - $floor(levels[n] / LSB + 128.0) < 1.0e-6)
            return;
        transfer_checks++;
        if (dout_normal !== 8'(ideal))
            fail($sformatf("sample %0d: DOUT %0d for %0.6f V, an ideal quantiser gives %0d", n, dout_normal, levels[n], ideal));
    endtask

    always @(posedge clk) begin
        int m;
        m = edge_index($realtime);
        #1;
        check_model(0, m, dout_normal, rawout_normal, test_normal);
        check_model(1, m, dout_tested, rawout_tested, test_tested);
        check_modes(m - LATENCY);
    end

    initial begin
        #(edge_time(SAMPLES + LATENCY) + 2.0);
        if (dout_checks < 2 * (SAMPLES - 2 * LATENCY - PD_PERIODS - 2) || pd_checks < 2 * PD_PERIODS - 1
            || force_checks < FORCED * 3 / 4 - LATENCY || mode_checks < SAMPLES - FORCED - 2 * LATENCY - PD_PERIODS - 2)
            $fatal(1, "too few checks: dout %0d, pd %0d, force %0d, modes %0d", dout_checks, pd_checks, force_checks, mode_checks);
        $display("dout_checks = %0d", dout_checks);
        $display("rawout_checks = %0d", rawout_checks);
        $display("mode_checks = %0d", mode_checks);
        $display("force_checks = %0d", force_checks);
        $display("transfer_checks = %0d", transfer_checks);
        $display("pd_checks = %0d", pd_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
