// Sequencer reset test
`timescale 1ns/1ps

// one power-up into reset
module sram_seq_reset_trial #(
    parameter integer NUMBER = 1,
    parameter integer INPUTS = 0,
    parameter integer SEED = 1,
    parameter real CLOCK_START = 3.0,
    parameter bit CLOCK_STARTS_HIGH = 1'b0,
    parameter real RESET_FALL = 4.0,
    parameter integer RESET_RISES = 1,
    parameter bit RELEASE_HIGH = 1'b0
) (
    output integer failures,
    output logic done
);

    localparam real PERIOD = 10.0;
    localparam integer UNKNOWN = 0, RANDOM = 1, RANDOM_UNKNOWN = 2, FLOATING = 3;

    // inputs, unknown at power-up
    logic clk;
    logic rst_n;
    logic [5:0] address;
    logic write;
    logic [3:0] data;

    logic [3:0] ra, din;
    logic [1:0] ca;
    logic acc, rd, wr;
    wire [12:0] outputs = {wr, rd, acc, din, ca, ra};
    wire [2:0] levels = {wr, rd, acc};

    integer seed = SEED;
    logic watching = 1'b0;
    logic released = 1'b0;

    // row replica
    // It follows the clock gate, CLK and ACC, with the replica's delays, and stays low
    // while the gate is unknown: at power-up the wordline driver's NOR holds it low until
    // the gate is known high.
    logic rwl = 1'b0;
    wire fire = clk & acc;
    always @(fire)
        if (fire === 1'b1) rwl <= #0.8 1'b1;
        else rwl <= #0.7 1'b0;

    sram_seq dut (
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

    // count a failure
    task automatic fail(input string message);
        failures++;
        $display("FAIL in trial %0d at %0.3f ns: %s", NUMBER, $realtime, message);
    endtask

    // check the access, read and write levels, which reset at once
    task automatic check_levels(input string when);
        if ($isunknown(levels))
            fail($sformatf("%s, WR RD ACC are %b, unknown", when, levels));
        else if (levels !== 3'b0)
            fail($sformatf("%s, WR RD ACC are %b, not their reset value", when, levels));
    endtask

    // check every output, once the latches have been open in reset and CLK has risen
    task automatic check_outputs(input string when);
        if ($isunknown(outputs))
            fail($sformatf("%s, outputs %b (WR RD ACC DIN CA RA), unknown", when, outputs));
        else if (outputs !== 13'b0)
            fail($sformatf("%s, outputs %b (WR RD ACC DIN CA RA), not their reset value", when, outputs));
    endtask

    // check the outputs against the pins after the release, with the latches open
    task automatic check_released(input string when);
        logic [12:0] expected;
        expected = {write, !write, 1'b1, din, address[1:0], address[5:2]};
        if ($isunknown(outputs))
            fail($sformatf("%s, outputs %b (WR RD ACC DIN CA RA), unknown", when, outputs));
        else if (outputs !== expected)
            fail($sformatf("%s, outputs %b (WR RD ACC DIN CA RA), expected %b", when, outputs, expected));
    endtask

    // watch every output once reset has taken hold
    always @(outputs) if (watching && $isunknown(outputs))
        fail($sformatf("an output went unknown, outputs %b", outputs));

    // drive the data inputs, unknown, random or floating until the release
    initial begin
        logic [10:0] value, mask;
        if (INPUTS == FLOATING) {address, write, data} = 'z;
        while ((INPUTS == RANDOM || INPUTS == RANDOM_UNKNOWN) && !released) begin
            #(0.7);
            value = $random(seed);
            mask = $random(seed) & $random(seed);
            if (released) break;
            if (INPUTS == RANDOM) {address, write, data} = value;
            else {address, write, data} = value ^ (mask & {11{1'bx}});
        end
    end

    // start the clock late
    initial begin
        #(CLOCK_START) clk = CLOCK_STARTS_HIGH;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // reset, release and check
    // The pins take known values, a read of address 37, just before the release.
    initial begin
        failures = 0;
        done = 1'b0;
        #(RESET_FALL) rst_n = 1'b0;
        #(0.1) check_levels("just after RST_N fell");

        repeat (RESET_RISES) begin
            @(posedge clk);
            #(0.1) check_levels("after a CLK rise in reset");
        end
        @(negedge clk);
        #(PERIOD / 4) check_outputs("in the low phase in reset");
        watching = 1'b1;

        if (RELEASE_HIGH) begin
            @(posedge clk);
            #(PERIOD / 5) check_outputs("before release in the high phase");
            released = 1'b1;
            {address, write, data} = {6'd37, 1'b0, 4'b0110};
            #(0.05) rst_n = 1'b1;
            #(0.1) check_outputs("after release in the high phase");
            #(PERIOD * 0.27) check_outputs("before the CLK fall after release");
            #(PERIOD / 2) check_released("before the CLK rise after release");
        end else begin
            #(PERIOD / 10) check_outputs("before release in the low phase");
            released = 1'b1;
            {address, write, data} = {6'd37, 1'b0, 4'b0110};
            #(0.05) rst_n = 1'b1;
            #(0.1) check_released("after release in the low phase");
            #(PERIOD * 0.1) check_released("before the CLK rise after release");
        end
        @(posedge clk);
        #(0.1) if ($isunknown(outputs) || din !== 4'b0110)
            fail($sformatf("after the first CLK rise out of reset, outputs %b, DIN not 0110", outputs));

        watching = 1'b0;
        done = 1'b1;
    end

endmodule

module sram_seq_reset_tb;

    localparam integer TRIALS = 6;
    localparam integer CYCLE_LIMIT = 20;
    localparam real PERIOD = 10.0;

    integer trial_failures [1:TRIALS];
    logic [1:TRIALS] done;
    integer failures = 0;

    // power-ups of every kind
    // Inputs: 0 unknown, 1 random, 2 random with unknown bits, 3 floating.
    sram_seq_reset_trial #(.NUMBER(1), .INPUTS(0), .CLOCK_START(3.0), .RESET_FALL(4.0), .RESET_RISES(1))
        trial1 (.failures(trial_failures[1]), .done(done[1]));
    sram_seq_reset_trial #(.NUMBER(2), .INPUTS(0), .CLOCK_START(2.0), .CLOCK_STARTS_HIGH(1'b1),
                           .RESET_FALL(1.0), .RESET_RISES(3))
        trial2 (.failures(trial_failures[2]), .done(done[2]));
    sram_seq_reset_trial #(.NUMBER(3), .INPUTS(1), .SEED(11), .CLOCK_START(1.5), .RESET_FALL(7.3),
                           .RESET_RISES(1), .RELEASE_HIGH(1'b1))
        trial3 (.failures(trial_failures[3]), .done(done[3]));
    sram_seq_reset_trial #(.NUMBER(4), .INPUTS(3), .CLOCK_START(4.0), .RESET_FALL(0.5), .RESET_RISES(2))
        trial4 (.failures(trial_failures[4]), .done(done[4]));
    sram_seq_reset_trial #(.NUMBER(5), .INPUTS(2), .SEED(23), .CLOCK_START(6.0), .RESET_FALL(12.2),
                           .RESET_RISES(2), .RELEASE_HIGH(1'b1))
        trial5 (.failures(trial_failures[5]), .done(done[5]));
    sram_seq_reset_trial #(.NUMBER(6), .INPUTS(2), .SEED(5), .CLOCK_START(0.2), .CLOCK_STARTS_HIGH(1'b1),
                           .RESET_FALL(2.6), .RESET_RISES(1))
        trial6 (.failures(trial_failures[6]), .done(done[6]));

    // stop a test that runs away
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $display("the reset test did not finish within %0d cycles", CYCLE_LIMIT);
        $fatal(1, "cycle limit");
    end

    // sum the trials
    initial begin
        $display("step: %0d power-ups into reset", TRIALS);
        wait (&done);
        for (int trial = 1; trial <= TRIALS; trial++) begin
            $display("trial %0d, failures counted: %0d", trial, trial_failures[trial]);
            failures += trial_failures[trial];
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
