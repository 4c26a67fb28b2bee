// Sequencer testbench
`timescale 1ns/1ps

module sram_seq_tb;

    localparam real PERIOD = 10.0;
    localparam integer CYCLE_LIMIT = 2000;
    localparam integer PRINT_LIMIT = 40;

    // stimulus
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [5:0] address = '0;
    logic write = 1'b0;
    logic [3:0] data = '0;

    // sequencer outputs
    logic [3:0] ra, din;
    logic [1:0] ca;
    logic acc, rd, wr;

    integer failures = 0;
    integer rises = 0;
    integer seed = 7;
    logic armed = 1'b0;

    // row replica
    // The far-end replica of the wordline rises some time after the clock gate (CLK and
    // ACC) rises and falls some time after it falls. The delays change during the run.
    realtime replica_rise = 0.8, replica_fall = 0.7;
    logic rwl = 1'b0;
    wire fire = clk & acc;

    always @(fire)
        if (fire === 1'b1) rwl <= #(replica_rise) 1'b1;
        else rwl <= #(replica_fall) 1'b0;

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
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("further failures are counted but not printed");
    endtask

    // expected levels, from the pins while the latches are open
    // The latches are open while CLK and the replica are both low. Reset clears the access
    // level at once, and the row, column and write enable only while the latches are open.
    logic [3:0] expect_row = '0, expect_data = '0;
    logic [1:0] expect_column = '0;
    logic expect_write = 1'b0, expect_access = 1'b0;
    wire open = clk === 1'b0 && rwl === 1'b0;

    always @(open or rst_n or address or write) begin
        if (open) begin
            {expect_row, expect_column} = rst_n ? address : 6'd0;
            expect_write = rst_n & write;
        end
        if (!rst_n) expect_access = 1'b0;
        else if (open) expect_access = 1'b1;
    end

    // expected write data, taken at the CLK rise
    always @(posedge clk) begin
        rises++;
        expect_data = rst_n ? data : 4'd0;
    end

    // compare every output with the expected levels
    task automatic check(input string when);
        logic expect_read;
        expect_read = expect_access && !expect_write;
        if (ra !== expect_row) fail($sformatf("%s, RA is %b, expected %b", when, ra, expect_row));
        if (ca !== expect_column) fail($sformatf("%s, CA is %b, expected %b", when, ca, expect_column));
        if (acc !== expect_access) fail($sformatf("%s, ACC is %b, expected %b", when, acc, expect_access));
        if (rd !== expect_read) fail($sformatf("%s, RD is %b, expected %b", when, rd, expect_read));
        if (wr !== (expect_access && expect_write))
            fail($sformatf("%s, WR is %b, expected %b", when, wr, expect_access && expect_write));
        if (din !== expect_data) fail($sformatf("%s, DIN is %b, expected %b", when, din, expect_data));
    endtask

    // check at every step of the run
    // Each check waits a little after the event before it, so the outputs have settled.
    always @(clk or rwl or rst_n or address or write or data)
        if (armed) #0.05 check("0.05 ns after an input moved");

    // name an output bit
    wire [12:0] outputs = {wr, rd, acc, din, ca, ra};

    function automatic string output_name(input integer index);
        case (index)
            12: return "WR";
            11: return "RD";
            10: return "ACC";
            default:
                if (index >= 6) return $sformatf("DIN%0d", index - 6);
                else if (index >= 4) return $sformatf("CA%0d", index - 4);
                else return $sformatf("RA%0d", index);
        endcase
    endfunction

    // watch every change of every output
    // A level (RA, CA, ACC, RD, WR) moves only while CLK and the replica are low, but for
    // ACC, RD and WR falling at once with RST_N. DIN moves only at a CLK rise. Two changes
    // of one bit at the same time are a zero-width glitch, the RTL image of a gate-level one.
    realtime last_rise = -1.0;
    always @(posedge clk) last_rise = $realtime;

    for (genvar index = 0; index < 13; index++) begin : watch
        realtime changed_at = -1.0;

        always @(outputs[index]) if (armed) begin
            if ($realtime == changed_at)
                fail($sformatf("%s changed twice at one time", output_name(index)));
            changed_at = $realtime;

            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                fail($sformatf("%s went to %b", output_name(index), outputs[index]));
            else if (index >= 6 && index < 10) begin
                if (!($realtime == last_rise && clk === 1'b1))
                    fail($sformatf("%s changed away from a CLK rise", output_name(index)));
            end else if (!(clk === 1'b0 && rwl === 1'b0)) begin
                if (!(index >= 10 && outputs[index] === 1'b0 && rst_n === 1'b0))
                    fail($sformatf("%s changed with CLK %b and the replica %b", output_name(index), clk, rwl));
            end
        end
    end

    // read and write levels exclusive
    always @(rd or wr) if (armed && rd === 1'b1 && wr === 1'b1) fail("RD and WR high together");

    // scramble the pins
    task automatic scramble;
        address = $random(seed);
        data = $random(seed);
        write = $random(seed);
    endtask

    // run one clock cycle
    // Every cycle starts at the CLK fall before it and ends at its own CLK fall. The pins
    // take the operation a quarter period before the CLK rise, or with change_after_fall
    // halfway into the replica's fall time after the CLK fall, while the replica still
    // holds the latches closed. They are scrambled in the high phase, with the latches
    // closed.
    task automatic cycle(input logic op_write, input logic [5:0] op_address, input logic [3:0] op_data,
                         input logic change_after_fall = 1'b0);
        realtime wait_before;
        wait_before = change_after_fall ? replica_fall / 2 : PERIOD / 4;
        #(wait_before);
        if (change_after_fall && acc === 1'b1 && rwl !== 1'b1)
            fail("bench: the replica is not high after the CLK fall");
        write = op_write;
        address = op_address;
        data = op_data;
        #(PERIOD / 2 - wait_before) clk = 1'b1;
        #(PERIOD / 10) check("after CLK rise");
        #(PERIOD / 10) scramble;
        #(PERIOD * 0.29) check("before CLK fall");
        #(PERIOD / 100) clk = 1'b0;
    endtask

    task automatic read(input logic [5:0] op_address, input logic change_after_fall = 1'b0);
        cycle(1'b0, op_address, $random(seed), change_after_fall);
    endtask

    task automatic write_word(input logic [5:0] op_address, input logic [3:0] op_data,
                              input logic change_after_fall = 1'b0);
        cycle(1'b1, op_address, op_data, change_after_fall);
    endtask

    // reset late in an access
    // RST_N falls in the high phase with the replica high, stays low across one more CLK
    // rise and is released in the low phase after it.
    task automatic reset_in_access(input logic op_write, input logic [5:0] op_address, input logic [3:0] op_data);
        #(PERIOD / 4);
        write = op_write;
        address = op_address;
        data = op_data;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 10) check("after CLK rise, before reset");
        if (rwl !== 1'b1) fail("bench: the replica is not high before the reset");
        #(PERIOD / 10) rst_n = 1'b0;
        #(PERIOD / 100) check("just after RST_N fell in the high phase");
        scramble;
        #(PERIOD * 0.28) clk = 1'b0;
        cycle(op_write, op_address, op_data);
        #(PERIOD / 10) check("in reset");
        rst_n = 1'b1;
        #(PERIOD / 10) check("after RST_N rose");
        #(PERIOD / 4 - PERIOD / 5) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    // release reset in the high phase
    // The access level must stay low until the latches open.
    task automatic release_in_high_phase(input logic [5:0] op_address);
        #(PERIOD / 4);
        rst_n = 1'b0;
        write = 1'b0;
        address = op_address;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 10) rst_n = 1'b1;
        #(PERIOD / 10) check("RST_N released in the high phase");
        if (acc !== 1'b0) fail("ACC rose in the high phase after a release");
        #(PERIOD * 0.29) check("before CLK fall, after a release in the high phase");
        #(PERIOD / 100) clk = 1'b0;
    endtask

    // hold the clock low with the pins moving
    // The latches stay open, so the levels follow the pins.
    task automatic hold_clock_low(input integer periods);
        repeat (periods) begin
            #(PERIOD / 2) scramble;
            #(PERIOD / 2) check("with CLK held low");
        end
    endtask

    // hold the clock high with the pins moving
    task automatic hold_clock_high(input integer periods);
        #(PERIOD / 4);
        write = 1'b0;
        #(PERIOD / 4) clk = 1'b1;
        repeat (periods) begin
            #(PERIOD / 2) scramble;
            #(PERIOD / 2) check("with CLK held high");
        end
        clk = 1'b0;
    endtask

    // stop a bench that runs away
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $display("the bench did not finish within %0d cycles", CYCLE_LIMIT);
        $fatal(1, "cycle limit");
    end

    initial begin
        logic [3:0] word;

        // reset from the start
        $display("step: reset for two cycles");
        #(PERIOD / 10) rst_n = 1'b0;
        #(PERIOD / 10) armed = 1'b1;
        cycle(1'b0, 6'd0, 4'd0);
        cycle(1'b0, 6'd0, 4'd0);
        rst_n = 1'b1;
        #(PERIOD / 20) check("after reset");

        // write, read and read after write
        $display("step: write, read, read after write");
        write_word(6'd5, 4'b1010);
        read(6'd5);
        read(6'd5);
        write_word(6'd58, 4'b0101);
        read(6'd58);

        // read every column of one row in turn
        $display("step: back-to-back reads of different columns");
        for (int column = 0; column < 4; column++) read({4'd9, column[1:0]});
        for (int column = 3; column >= 0; column--) read({4'd6, column[1:0]});

        // pins moving right after the CLK fall, with the replica still high
        $display("step: pins moving while the replica is high, a write then a read of another row");
        write_word(6'd20, 4'b0110);
        read(6'd44, 1'b1);
        write_word(6'd45, 4'b1001, 1'b1);
        read(6'd20, 1'b1);

        // alternate reads and writes
        $display("step: reads and writes alternating, back-to-back writes");
        for (int step = 0; step < 8; step++) begin
            write_word(6'(step * 9), 4'(step * 5));
            read(6'(step * 9 + 1));
        end
        write_word(6'd17, 4'b1111);
        write_word(6'd18, 4'b0000);
        write_word(6'd19, 4'b1001);

        // every address and data bit
        $display("step: write then read every address");
        for (int index = 0; index < 64; index++) write_word(6'(index), 4'(index ^ (index >> 2)));
        for (int index = 0; index < 64; index++) read(6'(index));

        // reset in a read and in a write
        $display("step: reset in a read");
        read(6'd33);
        reset_in_access(1'b0, 6'd45, 4'b0110);
        read(6'd45);
        $display("step: reset in a write");
        reset_in_access(1'b1, 6'd46, 4'b1100);
        write_word(6'd46, 4'b1100);
        read(6'd46);
        $display("step: reset released in the high phase");
        release_in_high_phase(6'd12);
        read(6'd12);

        // standby
        $display("step: clock held low for 50 periods, then high for 5");
        read(6'd63);
        hold_clock_low(50);
        read(6'd62);
        write_word(6'd61, 4'b0011);
        hold_clock_low(50);
        write_word(6'd60, 4'b1100);
        hold_clock_high(5);
        read(6'd59);

        // a late replica, which keeps the latches closed well into the low phase
        $display("step: replica falling 2 ns after the CLK fall");
        replica_rise = 1.5;
        replica_fall = 2.0;
        write_word(6'd7, 4'b0111);
        read(6'd56, 1'b1);
        write_word(6'd57, 4'b1000, 1'b1);
        read(6'd7);
        replica_rise = 0.8;
        replica_fall = 0.7;

        // random operations
        $display("step: 300 random cycles, fixed seed");
        repeat (300) begin
            word = $random(seed);
            cycle($random(seed), $random(seed), word, $random(seed));
        end

        $display("%0d clock rises", rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
