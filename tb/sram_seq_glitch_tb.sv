// Routed sequencer glitch testbench
`timescale 1ns/1ps

// The routed netlist runs on the kit's cell models with the flow's SDF (`SDF names the file),
// so every gate has its delay. A behavioural row replica rises 0.8 ns after the clock gate
// (CLK and ACC) rises and falls 0.7 ns after it falls. Each cycle the pins take random
// values at one of four times: at the hold limit 0.18 ns after the CLK rise (the
// constraint's earliest change at the sequencer), just after the CLK fall with the
// replica still high, with the latches open, or at the setup limit 1.5 ns before the rise.
// ACC, RD and WR may move once in a low phase, with CLK and the replica low, and never
// while CLK or the replica is high, but for a fall while RST_N is low. A low phase in which
// RST_N moves is not held to one move. Before each rise every level must equal the pins'
// value, and after it DIN the data taken at the rise.
module sram_seq_glitch_tb;

    localparam integer CYCLES = 2000;
    localparam integer PRINT_LIMIT = 20;
    localparam real HOLD_AFTER_RISE = 0.18;
    localparam real SETUP_BEFORE_RISE = 1.5;

    // stimulus
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] address = '0;
    logic write = 1'b0;
    logic [3:0] data = '0;
    integer seed = 11;

    // routed sequencer
    wire [3:0] ra, din;
    wire [1:0] ca;
    wire acc, rd, wr;
    logic rwl = 1'b0;

    sram_seq_gate dut (
        .clk(clk), .rst_n(rst_n),
        .a0(address[0]), .a1(address[1]), .a2(address[2]),
        .a3(address[3]), .a4(address[4]), .a5(address[5]),
        .we(write),
        .d0(data[0]), .d1(data[1]), .d2(data[2]), .d3(data[3]),
        .rwl(rwl),
        .ra0(ra[0]), .ra1(ra[1]), .ra2(ra[2]), .ra3(ra[3]),
        .ca0(ca[0]), .ca1(ca[1]),
        .din0(din[0]), .din1(din[1]), .din2(din[2]), .din3(din[3]),
        .acc(acc), .rd(rd), .wr(wr)
    );
    initial $sdf_annotate(`SDF, dut.routed);

    // row replica
    wire fire = clk & acc;
    always @(fire)
        if (fire === 1'b1) rwl <= #0.8 1'b1;
        else rwl <= #0.7 1'b0;

    integer glitches = 0, mismatches = 0, unknown = 0;
    logic armed = 1'b0;

    task automatic report(input string message);
        if (glitches + mismatches + unknown <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // watch the access, read and write levels
    wire [2:0] levels = {wr, rd, acc};
    integer moves [3];
    logic reset_moved = 1'b0;
    always @(rst_n) reset_moved = 1'b1;

    function automatic string level_name(input integer index);
        return index == 2 ? "WR" : index == 1 ? "RD" : "ACC";
    endfunction

    for (genvar index = 0; index < 3; index++) begin : watch
        always @(levels[index]) if (armed) begin
            if ($isunknown(levels[index])) begin
                unknown++;
                report($sformatf("%s went to %b", level_name(index), levels[index]));
            end else if (clk !== 1'b0 || rwl !== 1'b0) begin
                if (!(levels[index] === 1'b0 && rst_n === 1'b0)) begin
                    glitches++;
                    report($sformatf("%s moved to %b with CLK %b and the replica %b",
                                     level_name(index), levels[index], clk, rwl));
                end
            end else begin
                moves[index]++;
                if (moves[index] > 1 && !reset_moved) begin
                    glitches++;
                    report($sformatf("%s moved %0d times in one low phase", level_name(index), moves[index]));
                end
            end
        end
    end

    // a new low phase at each CLK fall
    always @(negedge clk) begin
        for (int index = 0; index < 3; index++) moves[index] = 0;
        reset_moved = 1'b0;
    end

    // check the levels just before each rise, and DIN after it
    logic [3:0] data_at_rise;
    logic reset_at_rise;
    always @(posedge clk) if (armed) begin
        data_at_rise = data;
        reset_at_rise = rst_n;
        #1.0;
        if ($isunknown(din)) begin
            unknown++;
            report($sformatf("DIN is %b", din));
        end else if (din !== (reset_at_rise ? data_at_rise : 4'd0)) begin
            mismatches++;
            report($sformatf("DIN is %b, expected %b", din, reset_at_rise ? data_at_rise : 4'd0));
        end
    end

    task automatic check_levels;
        logic [8:0] expected, seen;
        expected = rst_n ? {write, !write, 1'b1, address[1:0], address[5:2]} : 9'd0;
        seen = {wr, rd, acc, ca, ra};
        if ($isunknown(seen)) begin
            unknown++;
            report($sformatf("before the rise, WR RD ACC CA RA are %b", seen));
        end else if (seen !== expected) begin
            mismatches++;
            report($sformatf("before the rise, WR RD ACC CA RA are %b, expected %b", seen, expected));
        end
    endtask

    // clock at 100 MHz, levels checked 50 ps before each rise
    always begin
        #4.95 if (armed) check_levels;
        #0.05 clk = 1'b1;
        #5 clk = 1'b0;
    end

    // set the pins at one of four times after a CLK rise
    task automatic next_pins;
        integer when;
        when = $unsigned($random(seed)) % 4;
        case (when)
            0: #(HOLD_AFTER_RISE);
            1: #5.3;
            2: #7.5;
            default: #(10.0 - SETUP_BEFORE_RISE);
        endcase
        address = $random(seed);
        data = $random(seed);
        write = $random(seed);
    endtask

    // drive random cycles, with resets in the high phase released in a high and a low phase
    initial begin
        for (int index = 0; index < 3; index++) moves[index] = 0;
        #22 rst_n = 1'b1;
        #3 armed = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            if (cycle == 700) begin
                #1.3 rst_n = 1'b0;
                #10.0 rst_n = 1'b1;
            end else if (cycle == 1400) begin
                #1.3 rst_n = 1'b0;
                #16.0 rst_n = 1'b1;
            end else
                next_pins;
        end
        $display("%0d cycles: %0d glitches, %0d wrong levels, %0d unknown", CYCLES, glitches, mismatches,
                 unknown);
        $display("failures = %0d", glitches + mismatches + unknown);
        $finish;
    end

endmodule
