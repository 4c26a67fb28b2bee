// Read and write sequencer
`timescale 1ns/1ps

module sram_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic a0, a1, a2, a3, a4, a5,
    input  logic we,
    input  logic d0, d1, d2, d3,
    input  logic rwl,
    output logic ra0, ra1, ra2, ra3,
    output logic ca0, ca1,
    output logic din0, din1, din2, din3,
    output logic acc,
    output logic rd,
    output logic wr
);

    // latches open while CLK and the row replica are low
    // A new row reaches the predecoders only once the replica, and so every wordline, is
    // off. The latches close at the CLK rise, so the pins are taken at that edge.
    logic open_latch;
    assign open_latch = ~clk & ~rwl;

    // address and write enable latches
    // Reset clears them only while they are open, so a reset in the middle of an access
    // leaves the row and column alone while the wordline may still be high.
    logic [3:0] row_l;
    logic [1:0] col_l;
    logic we_l;

    always_latch begin
        if (open_latch) begin
            row_l = rst_n ? {a5, a4, a3, a2} : 4'b0;
            col_l = rst_n ? {a1, a0} : 2'b0;
            we_l = rst_n & we;
        end
    end

    // access level, cleared at once by reset and set again while the latches are open
    logic acc_l;

    always_latch begin
        if (!rst_n)
            acc_l = 1'b0;
        else if (open_latch)
            acc_l = 1'b1;
    end

    // write data, needed only once the write enable rises after the replica
    logic [3:0] din_q;

    always_ff @(posedge clk) begin
        if (!rst_n)
            din_q <= '0;
        else
            din_q <= {d3, d2, d1, d0};
    end

    // levels for the clock gates in ctrl
    // Each settles while CLK is low, so a gate ANDing it with the clock cannot glitch.
    assign {ra3, ra2, ra1, ra0} = row_l;
    assign {ca1, ca0} = col_l;
    assign {din3, din2, din1, din0} = din_q;
    assign acc = acc_l;
    assign rd = acc_l & ~we_l;
    assign wr = acc_l & we_l;

endmodule
