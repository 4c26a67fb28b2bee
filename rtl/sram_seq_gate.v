// Routed sequencer for d_cosim
//
// Wraps the flow's routed netlist of sram_seq, whose ports come out in alphabetical order,
// in the RTL's port order, for d_cosim.
`timescale 1ns/1ps

module sram_seq_gate (
    input  clk,
    input  rst_n,
    input  a0, a1, a2, a3, a4, a5,
    input  we,
    input  d0, d1, d2, d3,
    input  rwl,
    output ra0, ra1, ra2, ra3,
    output ca0, ca1,
    output din0, din1, din2, din3,
    output acc,
    output rd,
    output wr
);

    // routed netlist
    sram_seq routed (
        .clk(clk), .rst_n(rst_n),
        .a0(a0), .a1(a1), .a2(a2), .a3(a3), .a4(a4), .a5(a5),
        .we(we),
        .d0(d0), .d1(d1), .d2(d2), .d3(d3),
        .rwl(rwl),
        .ra0(ra0), .ra1(ra1), .ra2(ra2), .ra3(ra3),
        .ca0(ca0), .ca1(ca1),
        .din0(din0), .din1(din1), .din2(din2), .din3(din3),
        .acc(acc), .rd(rd), .wr(wr)
    );

endmodule
