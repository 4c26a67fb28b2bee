// SAE timing bench of the read path model
`timescale 1ns/1ps

// The events are the slice deck's edges, written by the Python that runs this bench
// (sram_meas.model_bench).
`ifndef PARAMETERS
`define PARAMETERS "model/parameters/tt_1p20V_27C.svh"
`endif
`ifndef SEQUENCE
`define SEQUENCE "model_sae_timing_sequence.svh"
`endif

module sae_timing_bench;

`include `PARAMETERS

    localparam integer MOST_READS = 64;

    // events in ns, each signal's rise and fall in every read
    real charge_rise, charge_fall;
    real clken_rise [0:MOST_READS-1], clken_fall [0:MOST_READS-1];
    real pre_n_rise [0:MOST_READS-1], pre_n_fall [0:MOST_READS-1];
    real wl_rise [0:MOST_READS-1], wl_fall [0:MOST_READS-1];
    real sae_rise [0:MOST_READS-1], sae_fall [0:MOST_READS-1];
    real judge [0:MOST_READS-1];
    integer bits [0:MOST_READS-1];
    integer reads = 0;

`include `SEQUENCE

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
        .LATCH_DELAY_PER_VOLT(LATCH_DELAY_PER_VOLT)
    ) path (.wl(wl), .sae(sae), .pre_n(pre_n), .clken(clken), .stored(stored), .q(q));

    real changed = -1.0;
    always @(q) changed = $realtime;

    initial begin
        load_events();
        if (reads < 1 || reads > MOST_READS) $fatal(1, "sae_timing_bench: %0d reads", reads);

        // start the latch opposite the first read, as the slice deck does, once the model's
        // own start has run
        #0.001 path.q = !bits[0][0];
        fork
            // bias enable, first through the charge as in a reset, then on each read
            begin
                #(charge_rise - $realtime) clken = 1'b1;
                #(charge_fall - $realtime) clken = 1'b0;
                for (int k = 0; k < reads; k++) begin
                    #(clken_rise[k] - $realtime) clken = 1'b1;
                    #(clken_fall[k] - $realtime) clken = 1'b0;
                end
            end

            // precharge off, with the read's cell on the bitlines
            for (int k = 0; k < reads; k++) begin
                #(pre_n_rise[k] - $realtime) begin
                    stored = bits[k][0];
                    pre_n = 1'b1;
                end
                #(pre_n_fall[k] - $realtime) pre_n = 1'b0;
            end

            // wordline
            for (int k = 0; k < reads; k++) begin
                #(wl_rise[k] - $realtime) wl = 1'b1;
                #(wl_fall[k] - $realtime) wl = 1'b0;
            end

            // sense enable
            for (int k = 0; k < reads; k++) begin
                #(sae_rise[k] - $realtime) sae = 1'b1;
                #(sae_fall[k] - $realtime) sae = 1'b0;
            end

            // judge each read at its cycle's end and time Q's last move from the wordline
            for (int k = 0; k < reads; k++) begin
                #(judge[k] - $realtime);
                if (q === bits[k][0] && changed > wl_rise[k])
                    $display("wl_to_q_%0d_ns = %.4f", k + 1, changed - wl_rise[k]);
                else
                    $display("read %0d wrong: Q %b, expected %0d", k + 1, q, bits[k]);
            end
        join
        $finish;
    end

endmodule
