// sram64x4 on the read path model
`timescale 1ns/1ps

// The parameters are the model bench's, written at one corner; -DPARAMETERS picks another file.
`ifndef PARAMETERS
`define PARAMETERS "model/parameters/tt_1p20V_27C.svh"
`endif

module sram64x4_model (
    input  logic clk,
    input  logic rst_n,
    input  logic [5:0] a,
    input  logic we,
    input  logic [3:0] d,
    output logic [3:0] q
);

`include `PARAMETERS

    // sequencer, unchanged
    logic ra0, ra1, ra2, ra3, ca0, ca1, din0, din1, din2, din3;
    logic acc, rd, wr, rwl;

    sram_seq sequencer (
        .clk(clk), .rst_n(rst_n),
        .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]), .a4(a[4]), .a5(a[5]),
        .we(we), .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .rwl(rwl),
        .ra0(ra0), .ra1(ra1), .ra2(ra2), .ra3(ra3), .ca0(ca0), .ca1(ca1),
        .din0(din0), .din1(din1), .din2(din2), .din3(din3),
        .acc(acc), .rd(rd), .wr(wr)
    );

    // clock gates of ctrl, as delays that the short transistor run measured
    // Each delay runs from the CLK pin's edge, or from the replica's where the gate waits
    // on it. The sequencer's levels settle while CLK is low, so its own delay is left out.
    logic gate, wl, sae, wen, pre_n, clken;

    // access edge, the clock gated by the access level
    assign gate = clk & acc;

    // wordline and far-end row replica, both from the access edge
    // Their falls, timed from the CLK fall, hold ctrl's wait for SAE and WEN to go low.
    assign #(CLK_TO_WL_NS, CLK_FALL_TO_WL_NS) wl = gate;
    assign #(CLK_TO_RWL_NS, CLK_FALL_TO_RWL_NS) rwl = gate;

    // sense and write enables, the clock on a read or a write once the replica is high
    // Writes take the read's rise, which no figure depends on. The SAE driver ends its pulse
    // SAE_HIGH_NS after the rise, unless the clock's fall ends it first.
    logic sae_level;
    logic sae_open = 1'b0;
    assign #(RWL_TO_SAE_NS, CLK_FALL_TO_WEN_NS) sae_level = clk & rd & rwl;
    assign #(RWL_TO_SAE_NS, CLK_FALL_TO_WEN_NS) wen = clk & wr & rwl;

    always @(posedge sae_level) begin
        sae_open = 1'b1;
        #(SAE_HIGH_NS) sae_open = 1'b0;
    end

    assign sae = sae_level & sae_open;

    // precharge off from the access edge until the replica is low again
    assign #(CLK_TO_PRE_NS, RWL_FALL_TO_PRE_NS) pre_n = gate | rwl;

    // bias enable, the clock on a read until SAE rises, and on through reset
    // It ends on SAE's rise and does not come back at the end of SAE's pulse.
    assign #(CLK_TO_CLKEN_NS, SAE_TO_CLKEN_FALL_NS) clken = clk & rd & ~sae_level | ~acc;

    // refuse a model without its ordering delays
    initial begin
        if (!(CLK_TO_WL_NS > 0 && CLK_FALL_TO_WL_NS > 0 && CLK_TO_RWL_NS > 0 && CLK_FALL_TO_RWL_NS > 0
              && RWL_TO_SAE_NS > 0 && SAE_HIGH_NS > 0 && CLK_FALL_TO_WEN_NS > 0 && CLK_TO_PRE_NS > 0 && RWL_FALL_TO_PRE_NS > 0
              && CLK_TO_CLKEN_NS > 0 && SAE_TO_CLKEN_FALL_NS > 0))
            $fatal(1, "sram64x4_model: an ordering delay is missing or not positive");
    end

    // array, row A[5:2], bit i in column 4i + A[1:0]
    logic [15:0] cells [0:15];
    integer row, column;
    assign row = {ra3, ra2, ra1, ra0};
    assign column = {ca1, ca0};

    initial begin
        for (int r = 0; r < 16; r++)
            cells[r] = 16'bx;
    end

    // write the addressed word while the wordline and write enable are high
    always @(posedge wen) begin
        if (wl) begin
            cells[row][column] <= din0;
            cells[row][4 + column] <= din1;
            cells[row][8 + column] <= din2;
            cells[row][12 + column] <= din3;
        end
    end

    // four read paths, each with its own copy of the one tail bias, all on the same CLKEN
    // VBN starts settled, as the operating point in reset, or a standby, leaves it.
    logic [3:0] word_bits;
    always_comb begin
        for (int b = 0; b < 4; b++)
            word_bits[b] = cells[row][4 * b + column];
    end

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index++) begin : read_path
            sram_read_model #(
                .SUPPLY(SUPPLY), .CELL_CURRENT(CELL_CURRENT),
                .CELL_CURRENT_PER_VOLT(CELL_CURRENT_PER_VOLT),
                .SENSE_CAPACITANCE(SENSE_CAPACITANCE), .SPLIT_START_NS(SPLIT_START_NS),
                .BIAS_LEVEL(BIAS_LEVEL), .BIAS_RISE_NS(BIAS_RISE_NS), .VBN_START(BIAS_LEVEL),
                .STAGE1_GAIN(STAGE1_GAIN), .STAGE1_SWING(STAGE1_SWING), .STAGE1_TAU_NS(STAGE1_TAU_NS),
                .STAGE1_TAU_PER_VOLT(STAGE1_TAU_PER_VOLT), .STAGE1_ENABLE_NS(STAGE1_ENABLE_NS),
                .STAGE2_GAIN(STAGE2_GAIN), .STAGE2_SWING(STAGE2_SWING), .STAGE2_TAU_NS(STAGE2_TAU_NS),
                .STAGE2_TAU_PER_VOLT(STAGE2_TAU_PER_VOLT), .STAGE2_ENABLE_NS(STAGE2_ENABLE_NS),
                .STAGE3_GAIN(STAGE3_GAIN), .STAGE3_SWING(STAGE3_SWING), .STAGE3_TAU_NS(STAGE3_TAU_NS),
                .STAGE3_TAU_PER_VOLT(STAGE3_TAU_PER_VOLT), .STAGE3_ENABLE_NS(STAGE3_ENABLE_NS),
                .LATCH_TRIP_RISE(LATCH_TRIP_RISE), .LATCH_TRIP_FALL(LATCH_TRIP_FALL),
                .LATCH_DELAY_RISE_NS(LATCH_DELAY_RISE_NS), .LATCH_DELAY_FALL_NS(LATCH_DELAY_FALL_NS),
                .LATCH_DELAY_PER_VOLT(LATCH_DELAY_PER_VOLT)
            ) path (
                .wl(wl), .sae(sae), .pre_n(pre_n), .clken(clken), .stored(word_bits[bit_index]),
                .q(q[bit_index])
            );
        end
    endgenerate

endmodule
