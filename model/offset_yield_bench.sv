// Offset yield bench of the read path model
`timescale 1ns/1ps

`ifndef PARAMETERS
`define PARAMETERS "model/parameters/tt_1p20V_27C.svh"
`endif

module offset_yield_bench;

`include `PARAMETERS

    parameter integer DRAWS = 10000;
    parameter integer SEED = 1;
    parameter real STEP_NS = 0.01;

    // the read as the macro orders it from its clock edges; Q is judged where SAE falls
    localparam real IDLE_NS = 1.5;
    localparam real HALF_PERIOD_NS = 5.0;
    // VBN is charged as through a reset long enough to settle it, four of its rise times
    localparam real RESET_NS = 4.0 * BIAS_RISE_NS;
    localparam integer TIMINGS = 5;

    logic wl = 1'b0;
    logic sae = 1'b0;
    logic pre_n = 1'b0;
    logic clken = 1'b0;
    logic stored = 1'b0;
    wire q;

    sram_read_model #(
        .SUPPLY(SUPPLY), .CELL_CURRENT(CELL_CURRENT), .CELL_CURRENT_PER_VOLT(CELL_CURRENT_PER_VOLT),
        .SENSE_CAPACITANCE(SENSE_CAPACITANCE), .SPLIT_START_NS(SPLIT_START_NS),
        .BIAS_LEVEL(BIAS_LEVEL), .BIAS_RISE_NS(BIAS_RISE_NS),
        .STAGE1_GAIN(STAGE1_GAIN), .STAGE1_SWING(STAGE1_SWING), .STAGE1_TAU_NS(STAGE1_TAU_NS),
        .STAGE1_TAU_PER_VOLT(STAGE1_TAU_PER_VOLT), .STAGE1_ENABLE_NS(STAGE1_ENABLE_NS),
        .STAGE2_GAIN(STAGE2_GAIN), .STAGE2_SWING(STAGE2_SWING), .STAGE2_TAU_NS(STAGE2_TAU_NS),
        .STAGE2_TAU_PER_VOLT(STAGE2_TAU_PER_VOLT), .STAGE2_ENABLE_NS(STAGE2_ENABLE_NS),
        .STAGE3_GAIN(STAGE3_GAIN), .STAGE3_SWING(STAGE3_SWING), .STAGE3_TAU_NS(STAGE3_TAU_NS),
        .STAGE3_TAU_PER_VOLT(STAGE3_TAU_PER_VOLT), .STAGE3_ENABLE_NS(STAGE3_ENABLE_NS),
        .LATCH_TRIP_RISE(LATCH_TRIP_RISE), .LATCH_TRIP_FALL(LATCH_TRIP_FALL),
        .LATCH_DELAY_RISE_NS(LATCH_DELAY_RISE_NS), .LATCH_DELAY_FALL_NS(LATCH_DELAY_FALL_NS),
        .LATCH_DELAY_PER_VOLT(LATCH_DELAY_PER_VOLT), .STEP_NS(STEP_NS)
    ) path (.wl(wl), .sae(sae), .pre_n(pre_n), .clken(clken), .stored(stored), .q(q));

    real changed = -1.0;
    always @(q) changed = $realtime;

    integer seed = SEED;
    integer out;

    // Offsets are drawn in microvolts of one sigma, since $dist_normal returns integers.
    localparam integer MICRO = 1000000;

    // one read of a value with SAE a set time after the wordline
    // CLKEN rises on the clock edge and falls after SAE rises, so VBN is refreshed by every
    // read and holds its level in between, as in the macro.
    task automatic read(input logic value, input real timing, output logic error, output real access);
        real wl_time;
        #(IDLE_NS);
        stored = value;
        wl_time = $realtime + CLK_TO_WL_NS;
        fork
            #(CLK_TO_WL_NS + timing + SAE_HIGH_NS) sae = 1'b0;
        join_none
        fork
            #(CLK_TO_CLKEN_NS) clken = 1'b1;
            #(CLK_TO_PRE_NS) pre_n = 1'b1;
            #(CLK_TO_WL_NS) wl = 1'b1;
            #(CLK_TO_WL_NS + timing) sae = 1'b1;
            #(CLK_TO_WL_NS + timing + SAE_TO_CLKEN_FALL_NS) clken = 1'b0;
        join
        #(wl_time - CLK_TO_WL_NS + HALF_PERIOD_NS - $realtime);
        fork
            #(CLK_FALL_TO_WEN_NS) begin
                error = q !== value;
                access = changed > wl_time ? changed - wl_time : -1.0;
                sae = 1'b0;
            end
            #(CLK_FALL_TO_WL_NS) wl = 1'b0;
            #(CLK_FALL_TO_RWL_NS + RWL_FALL_TO_PRE_NS) pre_n = 1'b0;
        join
    endtask

    initial begin
        // charge VBN through a reset, as the macro's reset does
        clken = 1'b1;
        #(RESET_NS);
        clken = 1'b0;

        out = $fopen("offset_yield_reads.txt", "w");
        $fdisplay(out, "draw timing_ns value error wl_to_q_ns offset1_mv offset2_mv offset3_mv latch_offset_mv");
        for (int draw = 0; draw < DRAWS; draw++) begin
            path.stage1_offset = STAGE1_OFFSET_SIGMA * $dist_normal(seed, 0, MICRO) / 1.0e6;
            path.stage2_offset = STAGE2_OFFSET_SIGMA * $dist_normal(seed, 0, MICRO) / 1.0e6;
            path.stage3_offset = STAGE3_OFFSET_SIGMA * $dist_normal(seed, 0, MICRO) / 1.0e6;
            path.latch_offset = LATCH_OFFSET_SIGMA * $dist_normal(seed, 0, MICRO) / 1.0e6;
            for (int k = 0; k < TIMINGS; k++) begin
                for (int v = 1; v >= 0; v--) begin
                    logic error;
                    real access;
                    read(v[0], 0.25 * k, error, access);
                    $fdisplay(out, "%0d %.2f %0d %0d %.4f %.3f %.3f %.3f %.3f", draw, 0.25 * k, v, error, access,
                              1e3 * path.stage1_offset, 1e3 * path.stage2_offset, 1e3 * path.stage3_offset,
                              1e3 * path.latch_offset);
                end
            end
            if (draw % 1000 == 999) $display("offset yield: %0d draws", draw + 1);
        end
        $fclose(out);
        $finish;
    end

endmodule
