// Latch mapping for sram_seq
//
// The platform's map has no latch with a reset, so synthesis folds the access latch's
// reset into its enable and data. When reset rises while the latch is closed, the data
// then rises before the enable falls, and the access level can rise while CLK is high.
// The kit's latch with a reset pin keeps reset off the enable.

// latch open while E is high
module $_DLATCH_P_ (input E, input D, output Q);
    sg13g2_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

// latch open while E is low
module $_DLATCH_N_ (input E, input D, output Q);
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(1'b1), .Q(Q));
endmodule

// latch open while E is high, cleared while R is low
module $_DLATCH_PN0_ (input E, input R, input D, output Q);
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .RESET_B(R), .Q(Q));
endmodule
