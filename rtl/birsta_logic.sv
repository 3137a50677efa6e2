`timescale 1ns/1ps

module birsta_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic        test,
    input  logic [5:0]  dh,
    input  logic [5:0]  dl,
    input  logic [2:0]  flash,
    output logic [7:0]  dout,
    output logic [13:0] rawout
);

    // capture, odd stages and flash
    logic [1:0] stage1_capture, stage3_capture, stage5_capture;
    logic [2:0] flash_capture;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stage1_capture <= '0;
            stage3_capture <= '0;
            stage5_capture <= '0;
            flash_capture  <= '0;
        end else begin
            stage1_capture <= {dh[0], dl[0]};
            stage3_capture <= {dh[2], dl[2]};
            stage5_capture <= {dh[4], dl[4]};
            flash_capture  <= flash;
        end
    end

    // capture, even stages
    logic [1:0] stage2_capture, stage4_capture, stage6_capture;

    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            stage2_capture <= '0;
            stage4_capture <= '0;
            stage6_capture <= '0;
        end else begin
            stage2_capture <= {dh[1], dl[1]};
            stage4_capture <= {dh[3], dl[3]};
            stage6_capture <= {dh[5], dl[5]};
        end
    end

    // alignment to the flash of the same sample
    logic [5:0] stage1_delay, stage2_delay;
    logic [3:0] stage3_delay, stage4_delay;
    logic [1:0] stage5_delay, stage6_delay;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stage1_delay <= '0;
            stage2_delay <= '0;
            stage3_delay <= '0;
            stage4_delay <= '0;
            stage5_delay <= '0;
            stage6_delay <= '0;
        end else begin
            stage1_delay <= {stage1_delay[3:0], stage1_capture};
            stage2_delay <= {stage2_delay[3:0], stage2_capture};
            stage3_delay <= {stage3_delay[1:0], stage3_capture};
            stage4_delay <= {stage4_delay[1:0], stage4_capture};
            stage5_delay <= stage5_capture;
            stage6_delay <= stage6_capture;
        end
    end

    // overlap correction
    logic [11:0] pairs;
    logic [1:0]  flash_count;
    logic [7:0]  code;

    assign pairs = {stage1_delay[5:4], stage2_delay[5:4], stage3_delay[3:2],
                    stage4_delay[3:2], stage5_delay, stage6_delay};

    assign flash_count = 2'(flash_capture[0]) + 2'(flash_capture[1]) + 2'(flash_capture[2]);

    // D + 1 equals dh + dl for every pair, the comparator error 10 included,
    // so the offset of 126 cancels and the sum stays unsigned.
    always_comb begin
        code = 8'(flash_count);
        for (int k = 0; k < 6; k++)
            code = code + ((8'(pairs[11 - 2*k]) + 8'(pairs[10 - 2*k])) << (6 - k));
    end

    // outputs
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            dout   <= '0;
            rawout <= '0;
        end else begin
            dout   <= code;
            rawout <= test ? {pairs, flash_count} : '0;
        end
    end

endmodule
