`timescale 1ns/1ps

module birsta_model (
    input  logic        CLK,
    input  logic        PD,
    input  logic        TEST,
    input  logic [1:0]  FORCE,
    input  logic [3:0]  TRIM,
    input  real         VIN,
    output logic [7:0]  DOUT,
    output logic [13:0] RAWOUT
);

    localparam int  STAGES = 6;
    localparam int  CURVE_POINTS = 64;
    localparam real DECISION_NS = 1.0;  // latch edge to a settled decision at the logic

    // parameter set, read from +params=FILE
    real vref;
    real gain [1:STAGES];
    real step [2:STAGES];
    real trim_step [0:15];
    real settling [1:STAGES];
    real noise [1:STAGES];
    real threshold_high [1:STAGES];
    real threshold_low [1:STAGES];
    real curve_vout [1:STAGES][0:CURVE_POINTS-1];
    real curve_gain [1:STAGES][0:CURVE_POINTS-1];
    int  curve_count [1:STAGES];
    real flash_threshold [0:2];  // high, mid, low
    real tau, hd3;
    int  seed;

    // state of the pipeline
    real  residue [1:STAGES];
    logic stage_high [1:STAGES];
    logic stage_low [1:STAGES];
    logic [2:0] flash_bits;
    logic [5:0] dh = '0, dl = '0;
    logic [2:0] flash = '0;

    // stage-1 sampling network
    real     tracked = 0.0;
    real     tracked_input = 0.0;
    realtime tracked_at = 0.0;

    birsta_logic logic_core (
        .clk(CLK), .pd(PD), .test(TEST), .dh(dh), .dl(dl), .flash(flash),
        .dout(DOUT), .rawout(RAWOUT)
    );

    // parameter file
    localparam int KEYS = 11;
    string key_names [0:KEYS-1] = '{"vref", "gain", "step", "trim_step", "settling", "noise",
                                    "threshold_high", "threshold_low", "flash_threshold", "tau", "hd3"};
    int    first_index [0:KEYS-1] = '{0, 1, 2, 0, 1, 1, 1, 1, 0, 0, 0};
    int    last_index [0:KEYS-1]  = '{0, 6, 6, 15, 6, 6, 6, 6, 2, 0, 0};

    task automatic load(string path);
        int    file, fields, index, line, key_id;
        string key;
        real   value;
        int    given [0:KEYS-1][0:15];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        foreach (given[i, j])
            given[i][j] = 0;
        foreach (curve_count[k])
            curve_count[k] = 0;
        line = 0;
        while (!$feof(file)) begin
            line++;
            fields = $fscanf(file, "%s %d %f\n", key, index, value);
            if (fields == -1)
                break;
            if (fields != 3)
                $fatal(1, "model: %s: line %0d is not 'key index value'", path, line);
            if (value != value)
                $fatal(1, "model: %s: line %0d holds no number", path, line);
            if (key == "curve_vout" || key == "curve_gain") begin
                add_curve_point(path, line, bounded(path, line, index, 1, STAGES), value, key == "curve_vout");
                continue;
            end

            key_id = -1;
            for (int i = 0; i < KEYS; i++)
                if (key == key_names[i])
                    key_id = i;
            if (key_id < 0)
                $fatal(1, "model: %s: line %0d: unknown key %s", path, line, key);
            index = bounded(path, line, index, first_index[key_id], last_index[key_id]);
            if (given[key_id][index] != 0)
                $fatal(1, "model: %s: line %0d: %s %0d given twice", path, line, key, index);
            given[key_id][index] = 1;
            case (key_id)
                0:  vref = value;
                1:  gain[index] = value;
                2:  step[index] = value;
                3:  trim_step[index] = value;
                4:  settling[index] = value;
                5:  noise[index] = value;
                6:  threshold_high[index] = value;
                7:  threshold_low[index] = value;
                8:  flash_threshold[index] = value;
                9:  tau = value;
                10: hd3 = value;
            endcase
        end
        $fclose(file);

        // every value given
        for (int i = 0; i < KEYS; i++)
            for (int j = first_index[i]; j <= last_index[i]; j++)
                if (!given[i][j])
                    $fatal(1, "model: %s: %s %0d is missing", path, key_names[i], j);
        for (int k = 1; k <= STAGES; k++) begin
            if (curve_count[k] < 2)
                $fatal(1, "model: %s: stage %0d gain curve has fewer than two points", path, k);
            for (int i = 1; i < curve_count[k]; i++)
                if (curve_vout[k][i] <= curve_vout[k][i - 1])
                    $fatal(1, "model: %s: stage %0d gain curve does not rise in vout", path, k);
        end
    endtask

    function automatic int bounded(string path, int line, int index, int first, int last);
        if (index < first || index > last)
            $fatal(1, "model: %s: line %0d: index %0d outside %0d..%0d", path, line, index, first, last);
        return index;
    endfunction

    // the two halves of a point arrive as a vout line, then its gain line
    task automatic add_curve_point(string path, int line, int k, real value, bit is_vout);
        if (is_vout) begin
            if (curve_count[k] == CURVE_POINTS)
                $fatal(1, "model: %s: line %0d: more than %0d curve points", path, line, CURVE_POINTS);
            curve_vout[k][curve_count[k]] = value;
            curve_gain[k][curve_count[k]] = -1.0;
        end else begin
            if (curve_count[k] == CURVE_POINTS || curve_gain[k][curve_count[k]] != -1.0)
                $fatal(1, "model: %s: line %0d: curve_gain without its curve_vout", path, line);
            curve_gain[k][curve_count[k]] = value;
            curve_count[k]++;
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: missing +params=FILE");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model: missing +seed=N");
        load(path);
        foreach (residue[k]) begin
            residue[k] = 0.0;
            stage_high[k] = 1'b0;
            stage_low[k] = 1'b0;
        end
        flash_bits = '0;
    end

    // transfer of one stage
    function automatic real relative_gain(int k, real vout);
        int last = curve_count[k] - 1;
        if (vout <= curve_vout[k][0])
            return curve_gain[k][0];
        if (vout >= curve_vout[k][last])
            return curve_gain[k][last];
        for (int i = 1; i <= last; i++)
            if (vout <= curve_vout[k][i])
                return curve_gain[k][i - 1] + (curve_gain[k][i] - curve_gain[k][i - 1])
                       * (vout - curve_vout[k][i - 1]) / (curve_vout[k][i] - curve_vout[k][i - 1]);
        return curve_gain[k][last];
    endfunction

    function automatic real amplify(int k, real vin, int d);
        real reference_step = (k == 1) ? trim_step[TRIM] : step[k];
        real vout = gain[k] * vin * relative_gain(k, 2.0 * vin - d * vref)
                    - gain[k] / 2.0 * d * reference_step * vref;
        return vout * (1.0 - settling[k]);
    endfunction

    function automatic real draw(real rms);
        return rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // with TEST high, FORCE 01, 10 and 11 give the pairs 00, 01 and 11
    function automatic logic [1:0] stage1_pair(logic high, logic low);
        if (TEST && FORCE != 2'b00)
            return {FORCE[1] & FORCE[0], FORCE[1]};
        return {high, low};
    endfunction

    // sampling instant of a stage: decision and held residue
    task automatic sample_stage(int k, real mdac_input, real comparator_input);
        real        noise_draw = draw(noise[k]);
        real        v = mdac_input + noise_draw;
        logic [1:0] pair = {comparator_input + noise_draw > threshold_high[k],
                            comparator_input + noise_draw > threshold_low[k]};
        if (k == 1)
            pair = stage1_pair(pair[1], pair[0]);
        {stage_high[k], stage_low[k]} = pair;
        residue[k] = amplify(k, v, int'(pair[1]) + int'(pair[0]) - 1);
    endtask

    // stage 1 tracks VIN through a first-order network while CLK is high
    function automatic real track(realtime now);
        if (tau > 0.0)
            return tracked_input + (tracked - tracked_input) * $exp(-(now - tracked_at) * 1.0e-9 / tau);
        return tracked_input;
    endfunction

    // hd3 is fitted to the third harmonic of a 2 MHz sine and is applied at every input, held ones too
    function automatic real stage1_sample(real tracked_value);
        return tracked_value + hd3 * tracked_value ** 3;
    endfunction

    always @(VIN) begin
        tracked = track($realtime);
        tracked_input = VIN;
        tracked_at = $realtime;
    end

    // stages 1, 3, 5 and the flash sample at the end of CLK high
    always @(negedge CLK) begin
        if (!PD) begin
            flash_bits = {residue[6] > flash_threshold[0], residue[6] > flash_threshold[1],
                          residue[6] > flash_threshold[2]};
            sample_stage(5, residue[4], residue[4]);
            sample_stage(3, residue[2], residue[2]);
            sample_stage(1, stage1_sample(track($realtime)), VIN);
            flash <= #(DECISION_NS) flash_bits;
            for (int k = 1; k <= 5; k += 2) begin
                dh[k - 1] <= #(DECISION_NS) stage_high[k];
                dl[k - 1] <= #(DECISION_NS) stage_low[k];
            end
        end
    end

    // stages 2, 4, 6 sample at the end of CLK low
    always @(posedge CLK) begin
        if (!PD) begin
            sample_stage(6, residue[5], residue[5]);
            sample_stage(4, residue[3], residue[3]);
            sample_stage(2, residue[1], residue[1]);
            for (int k = 2; k <= 6; k += 2) begin
                dh[k - 1] <= #(DECISION_NS) stage_high[k];
                dl[k - 1] <= #(DECISION_NS) stage_low[k];
            end
        end

        // the sampling network starts its track from the amplify phase's charge
        tracked = 0.0;
        tracked_input = VIN;
        tracked_at = $realtime;
    end

    // OTAs off in power-down
    always @(posedge PD)
        foreach (residue[k])
            residue[k] = 0.0;

endmodule
