// Supply ripple bench of the read path model
`timescale 1ns/1ps

`ifndef PARAMETERS
`define PARAMETERS "model/parameters/tt_1p20V_27C.svh"
`endif

module ripple_sweep_bench;

`include `PARAMETERS

    parameter real FREQUENCY_MHZ = 200.0;
    parameter real RIPPLE_PP = 0.1;
    parameter real STEP_NS = 0.005;

    localparam real PERIOD_NS = 1.0e3 / FREQUENCY_MHZ;
    localparam real IDLE_NS = 1.5;
    localparam real HALF_PERIOD_NS = 5.0;
    // VBN is charged as through a reset long enough to settle it, four of its rise times
    localparam real RESET_NS = 4.0 * BIAS_RISE_NS;
    localparam real JUDGE_NS = HALF_PERIOD_NS + CLK_FALL_TO_WEN_NS - CLK_TO_WL_NS;
    localparam integer PHASES = 16;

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

    // square ripple about the supply, high in the first half of each period, while enabled
    logic rippling = 1'b0;
    always #(STEP_NS) begin
        if (rippling)
            path.supply = SUPPLY + ($realtime - PERIOD_NS * $floor($realtime / PERIOD_NS) < PERIOD_NS / 2
                                    ? RIPPLE_PP / 2 : -RIPPLE_PP / 2);
        else
            path.supply = SUPPLY;
    end

    real changed = -1.0;
    always @(q) changed = $realtime;

    // one read with its wordline at a phase of the ripple period, the enables as the macro times them
    // CLKEN rises on the clock edge and falls after SAE rises, so VBN is refreshed by every
    // read and holds its level in between, as in the macro.
    task automatic read(input logic value, input integer phase, output logic error, output real access);
        real wl_time, start;
        #(IDLE_NS);
        start = $realtime + CLK_TO_WL_NS;
        wl_time = PERIOD_NS * $ceil(start / PERIOD_NS) + PERIOD_NS * phase / PHASES;
        #(wl_time - CLK_TO_WL_NS - $realtime);
        stored = value;
        fork
            #(CLK_TO_RWL_NS + RWL_TO_SAE_NS + SAE_HIGH_NS) sae = 1'b0;
        join_none
        fork
            #(CLK_TO_CLKEN_NS) clken = 1'b1;
            #(CLK_TO_PRE_NS) pre_n = 1'b1;
            #(CLK_TO_WL_NS) wl = 1'b1;
            #(CLK_TO_RWL_NS + RWL_TO_SAE_NS) sae = 1'b1;
            #(CLK_TO_RWL_NS + RWL_TO_SAE_NS + SAE_TO_CLKEN_FALL_NS) clken = 1'b0;
        join
        #(wl_time - CLK_TO_WL_NS + HALF_PERIOD_NS - $realtime);
        fork
            #(CLK_FALL_TO_WEN_NS) begin
                error = q !== value;
                access = changed > wl_time ? changed - wl_time : JUDGE_NS;
                sae = 1'b0;
            end
            #(CLK_FALL_TO_WL_NS) wl = 1'b0;
            #(CLK_FALL_TO_RWL_NS + RWL_FALL_TO_PRE_NS) pre_n = 1'b0;
        join
    endtask

    initial begin
        integer errors_on, errors_off;
        real worst_on, worst_off;
        errors_on = 0;
        errors_off = 0;
        worst_on = 0.0;
        worst_off = 0.0;

        // charge VBN through a reset, as the macro's reset does
        clken = 1'b1;
        #(RESET_NS);
        clken = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            rippling = pass == 0;
            for (int phase = 0; phase < PHASES; phase++) begin
                for (int v = 1; v >= 0; v--) begin
                    logic error;
                    real access;
                    read(v[0], phase, error, access);
                    if (pass == 0) begin
                        errors_on += error;
                        if (access > worst_on) worst_on = access;
                    end else begin
                        errors_off += error;
                        if (access > worst_off) worst_off = access;
                    end
                end
            end
        end
        $display("frequency_mhz = %.1f", FREQUENCY_MHZ);
        $display("reads_with_ripple = %0d", 2 * PHASES);
        $display("errors_with_ripple = %0d", errors_on);
        $display("errors_without_ripple = %0d", errors_off);
        $display("access_with_ripple_ns = %.4f", CLK_TO_WL_NS + worst_on);
        $display("access_without_ripple_ns = %.4f", CLK_TO_WL_NS + worst_off);
        $display("access_growth_pct = %.3f", 100.0 * (worst_on - worst_off) / (CLK_TO_WL_NS + worst_off));
        $finish;
    end

endmodule
