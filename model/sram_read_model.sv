// Read path model of one bit
`timescale 1ns/1ps

module sram_read_model #(
    parameter real SUPPLY = 0.0,
    parameter real CELL_CURRENT = 0.0,
    parameter real CELL_CURRENT_PER_VOLT = 0.0,
    parameter real SENSE_CAPACITANCE = 0.0,
    parameter real SPLIT_START_NS = 0.0,
    parameter real BIAS_LEVEL = 0.0,
    parameter real BIAS_RISE_NS = 0.0,
    parameter real VBN_START = 0.0,
    parameter real STAGE1_GAIN = 0.0,
    parameter real STAGE1_SWING = 0.0,
    parameter real STAGE1_TAU_NS = 0.0,
    parameter real STAGE1_TAU_PER_VOLT = 0.0,
    parameter real STAGE1_ENABLE_NS = 0.0,
    parameter real STAGE2_GAIN = 0.0,
    parameter real STAGE2_SWING = 0.0,
    parameter real STAGE2_TAU_NS = 0.0,
    parameter real STAGE2_TAU_PER_VOLT = 0.0,
    parameter real STAGE2_ENABLE_NS = 0.0,
    parameter real STAGE3_GAIN = 0.0,
    parameter real STAGE3_SWING = 0.0,
    parameter real STAGE3_TAU_NS = 0.0,
    parameter real STAGE3_TAU_PER_VOLT = 0.0,
    parameter real STAGE3_ENABLE_NS = 0.0,
    parameter real LATCH_TRIP_RISE = 0.0,
    parameter real LATCH_TRIP_FALL = 0.0,
    parameter real LATCH_DELAY_RISE_NS = 0.0,
    parameter real LATCH_DELAY_FALL_NS = 0.0,
    parameter real LATCH_DELAY_PER_VOLT = 0.0,
    parameter real STEP_NS = 0.005
) (
    input  logic wl,
    input  logic sae,
    input  logic pre_n,
    input  logic clken,
    input  logic stored,
    output logic q
);

    // offsets and supply of this instance, which a bench may set
    real stage1_offset = 0.0;
    real stage2_offset = 0.0;
    real stage3_offset = 0.0;
    real latch_offset = 0.0;
    real supply = SUPPLY;

    // state: SBL - SBLB and each stage's output difference
    real split = 0.0;
    real out1 = 0.0;
    real out2 = 0.0;
    real out3 = 0.0;
    real wl_time = 0.0;
    real sae_time = 0.0;
    logic unknown = 1'b0;
    logic pending = 1'b0;
    logic pending_value;
    real pending_time;

    real shift, rate, target;

    // tail bias: VBN, and when it last came within reach of its settled level
    // VBN rises after CLKEN as one pole whose 90 % point is the measured rise (ln 10 time
    // constants), and a stage's tail is taken as on from that point.
    localparam real BIAS_TAU_NS = BIAS_RISE_NS / 2.302585;
    localparam real BIAS_READY = 0.9;
    real vbn = VBN_START;
    logic biased = 1'b0;
    real biased_time = 0.0;

    initial q = 1'b0;

    // refuse a model with no parameters
    initial begin
        if (!(SUPPLY > 0 && CELL_CURRENT > 0 && SENSE_CAPACITANCE > 0 && STAGE1_GAIN > 0
              && STAGE2_GAIN > 0 && STAGE3_GAIN > 0 && STAGE1_SWING > 0 && STAGE2_SWING > 0
              && STAGE3_SWING > 0 && STAGE1_TAU_NS > 0 && STAGE2_TAU_NS > 0 && STAGE3_TAU_NS > 0
              && LATCH_TRIP_RISE > LATCH_TRIP_FALL && LATCH_DELAY_RISE_NS > 0
              && LATCH_DELAY_FALL_NS > 0 && BIAS_LEVEL > 0 && BIAS_RISE_NS > 0))
            $fatal(1, "sram_read_model: a parameter is missing or out of range");
    end

    function automatic real limited(input real value, input real swing);
        limited = swing * $tanh(value / swing);
    endfunction

    // move a stage's output one step toward its target
    function automatic real settle(input real out, input real goal, input real tau);
        settle = goal + (out - goal) * $exp(-STEP_NS / tau);
    endfunction

    // a stage's tail is on a set delay after SAE rose on a biased tail
    function automatic logic enabled(input real delay);
        enabled = sae && biased && $realtime - (sae_time > biased_time ? sae_time : biased_time) >= delay;
    endfunction

    always @(posedge wl) wl_time = $realtime;
    always @(posedge sae) sae_time = $realtime;

    always #(STEP_NS) begin
        shift = supply - SUPPLY;

        // tail bias: VBN follows CLKEN toward its settled level, and holds while CLKEN is low
        // While CLKEN is low the bias's keeper holds VBN within a few percent of its level.
        if (clken === 1'b1)
            vbn = settle(vbn, BIAS_LEVEL, BIAS_TAU_NS);
        if (vbn >= BIAS_READY * BIAS_LEVEL) begin
            if (!biased)
                biased_time = $realtime;
            biased = 1'b1;
        end else begin
            biased = 1'b0;
        end

        // bitline split, reset by the precharge
        if (!pre_n) begin
            split = 0.0;
            unknown = 1'b0;
        end else if (wl && $realtime - wl_time >= SPLIT_START_NS) begin
            rate = CELL_CURRENT * (1.0 + CELL_CURRENT_PER_VOLT * shift) / SENSE_CAPACITANCE * 1e-9;
            if (stored === 1'b1)
                split = (split + rate * STEP_NS > supply) ? supply : split + rate * STEP_NS;
            else if (stored === 1'b0)
                split = (split - rate * STEP_NS < -supply) ? -supply : split - rate * STEP_NS;
            else
                unknown = 1'b1;
        end

        // three gain stages, each a single pole, parked with SAE low until its tail has come on
        target = enabled(STAGE1_ENABLE_NS) ? limited(STAGE1_GAIN * (split + stage1_offset), STAGE1_SWING) : 0.0;
        out1 = settle(out1, target, STAGE1_TAU_NS * (1.0 + STAGE1_TAU_PER_VOLT * shift));
        target = enabled(STAGE2_ENABLE_NS) ? limited(STAGE2_GAIN * (out1 + stage2_offset), STAGE2_SWING) : 0.0;
        out2 = settle(out2, target, STAGE2_TAU_NS * (1.0 + STAGE2_TAU_PER_VOLT * shift));
        target = enabled(STAGE3_ENABLE_NS) ? limited(STAGE3_GAIN * (out2 + stage3_offset), STAGE3_SWING) : 0.0;
        out3 = settle(out3, target, STAGE3_TAU_NS * (1.0 + STAGE3_TAU_PER_VOLT * shift));

        // latch: a comparator with two trip points, held by its keeper while SAE is low
        if (!sae) begin
            pending = 1'b0;
        end else if (unknown) begin
            q = 1'bx;
            pending = 1'b0;
        end else if (q !== 1'b1 && out3 > LATCH_TRIP_RISE + latch_offset) begin
            if (!pending || pending_value !== 1'b1) begin
                pending = 1'b1;
                pending_value = 1'b1;
                pending_time = $realtime + LATCH_DELAY_RISE_NS * (1.0 + LATCH_DELAY_PER_VOLT * shift);
            end
        end else if (q !== 1'b0 && out3 < LATCH_TRIP_FALL + latch_offset) begin
            if (!pending || pending_value !== 1'b0) begin
                pending = 1'b1;
                pending_value = 1'b0;
                pending_time = $realtime + LATCH_DELAY_FALL_NS * (1.0 + LATCH_DELAY_PER_VOLT * shift);
            end
        end else begin
            pending = 1'b0;
        end

        // Q after the latch delay
        if (pending && $realtime >= pending_time - 1e-6) begin
            q = pending_value;
            pending = 1'b0;
        end
    end

endmodule
