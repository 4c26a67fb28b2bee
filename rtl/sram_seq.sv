// Read and write sequencer
`timescale 1ns/1ps

module sram_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic a0, a1, a2, a3, a4, a5,
    input  logic we,
    input  logic d0, d1, d2, d3,
    output logic ra0, ra1, ra2, ra3,
    output logic ca0, ca1,
    output logic din0, din1, din2, din3,
    output logic pre_n,
    output logic clken,
    output logic wlen,
    output logic sae,
    output logic wen
);

    // address and data registers
    // These reset synchronously, so a reset in the middle of an access leaves the row and
    // column alone until the next clock rise, after the enables are already low.
    logic [3:0] row_q, din_q;
    logic [1:0] col_q;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            row_q <= '0;
            col_q <= '0;
            din_q <= '0;
        end else begin
            row_q <= {a5, a4, a3, a2};
            col_q <= {a1, a0};
            din_q <= {d3, d2, d1, d0};
        end
    end

    assign {ra3, ra2, ra1, ra0} = row_q;
    assign {ca1, ca0} = col_q;
    assign {din3, din2, din1, din0} = din_q;

    // enable pairs
    // Each enable is the XOR of a rise-edge flop and a fall-edge flop that copies it, so
    // every change of an enable is the change of exactly one flop.
    logic access_rise, access_fall;
    logic read_rise, read_fall;
    logic write_rise, write_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            access_rise <= 1'b0;
            read_rise <= 1'b0;
            write_rise <= 1'b0;
        end else begin
            access_rise <= ~access_fall;
            read_rise <= we ? read_fall : ~read_fall;
            write_rise <= we ? ~write_fall : write_fall;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            access_fall <= 1'b0;
            read_fall <= 1'b0;
            write_fall <= 1'b0;
        end else begin
            access_fall <= access_rise;
            read_fall <= read_rise;
            write_fall <= write_rise;
        end
    end

    // decode the enables
    logic access_on, read_on, write_on;
    assign access_on = access_rise ^ access_fall;
    assign read_on = read_rise ^ read_fall;
    assign write_on = write_rise ^ write_fall;

    assign pre_n = access_on;
    assign wlen = access_on;
    assign clken = read_on;
    assign sae = read_on;
    assign wen = write_on;

endmodule
