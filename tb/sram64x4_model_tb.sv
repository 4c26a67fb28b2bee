// Macro model testbench
`timescale 1ns/1ps

module sram64x4_model_tb;

    localparam real PERIOD = 10.0;
    localparam integer CYCLE_LIMIT = 2000;
    localparam integer PRINT_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [5:0] a = '0;
    logic we = 1'b0;
    logic [3:0] d = '0;
    logic [3:0] q;

    integer failures = 0;
    integer reads = 0;
    integer seed = 5;

    // expected contents and output
    logic [3:0] memory [0:63];
    logic [3:0] expect_q;
    logic q_pending = 1'b0;
    logic q_may_change = 1'b0;
    logic armed = 1'b0;
    string access;

    sram64x4_model dut (.clk(clk), .rst_n(rst_n), .a(a), .we(we), .d(d), .q(q));

    // count a failure
    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("further failures are counted but not printed");
    endtask

    // watch Q, which may move only in a read cycle
    always @(q) if (armed && !q_may_change)
        fail($sformatf("Q changed to %b outside a read cycle (%s)", q, access));

    // judge the last read just before the next CLK rise
    task automatic check_q;
        if (armed && q_pending && q !== expect_q)
            fail($sformatf("Q is %b at the end of %s, expected %b", q, access, expect_q));
    endtask

    // run one clock cycle
    // The inputs change in the low phase, and Q is judged at the end of the cycle, just
    // before the next CLK rise.
    task automatic cycle(input logic op_write, input logic [5:0] op_address, input logic [3:0] op_data);
        we = op_write;
        a = op_address;
        d = op_write ? op_data : 4'($random(seed));
        #(PERIOD / 4 - 0.1) check_q;
        #(0.1) clk = 1'b1;
        q_may_change = !op_write;
        if (op_write) begin
            memory[op_address] = op_data;
            access = $sformatf("a write of %b to address %0d", op_data, op_address);
        end else begin
            expect_q = memory[op_address];
            q_pending = 1'b1;
            reads++;
            access = $sformatf("a read of address %0d", op_address);
        end
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4);
    endtask

    // run one cycle whose pins move just after each CLK edge
    // The latches are closed from the rise until the row replica falls after the fall, so
    // the access must not see either move.
    task automatic cycle_moving_pins(input logic op_write, input logic [5:0] op_address,
                                     input logic [3:0] op_data);
        fork
            cycle(op_write, op_address, op_data);
            begin
                #(PERIOD / 4 + 0.05);
                a = $random(seed);
                we = $random(seed);
                d = $random(seed);
                #(PERIOD / 2);
                a = $random(seed);
                we = $random(seed);
                d = $random(seed);
            end
        join
    endtask

    task automatic read(input logic [5:0] op_address);
        cycle(1'b0, op_address, 4'b0);
    endtask

    task automatic write_word(input logic [5:0] op_address, input logic [3:0] op_data);
        cycle(1'b1, op_address, op_data);
    endtask

    // hold the clock low
    // The first period finishes the last cycle, and Q must hold for the rest.
    task automatic hold_clock_low(input integer periods);
        #(PERIOD / 4 - 0.1) check_q;
        q_may_change = 1'b0;
        access = $sformatf("%0d periods with CLK held low", periods);
        repeat (periods) begin
            #(PERIOD / 2) a = $random(seed);
            we = $random(seed);
            d = $random(seed);
            #(PERIOD / 2) check_q;
        end
    endtask

    // one pattern, address-unique within a row
    function automatic logic [3:0] pattern(input logic [5:0] address);
        return address[3:0] ^ {address[5:4], address[5:4]};
    endfunction

    // stop a bench that runs away
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $display("the bench did not finish within %0d cycles", CYCLE_LIMIT);
        $fatal(1, "cycle limit");
    end

    initial begin
        logic [3:0] held;

        // reset
        $display("step: reset for two cycles");
        rst_n = 1'b0;
        cycle(1'b0, 6'd0, 4'd0);
        cycle(1'b0, 6'd0, 4'd0);
        rst_n = 1'b1;
        q_pending = 1'b0;
        reads = 0;
        armed = 1'b1;

        // every address with a pattern and its inverse
        $display("step: write then read back every address, two patterns");
        for (int index = 0; index < 64; index++) write_word(6'(index), pattern(6'(index)));
        for (int index = 0; index < 64; index++) read(6'(index));
        for (int index = 0; index < 64; index++) write_word(6'(index), ~pattern(6'(index)));
        for (int index = 63; index >= 0; index--) read(6'(index));

        // read after write
        $display("step: read after write");
        for (int step = 0; step < 8; step++) begin
            write_word(6'(step * 7 + 3), 4'(step * 3 + 1));
            read(6'(step * 7 + 3));
        end

        // back-to-back reads of different columns
        // Each column of row 11 holds one bit set and row 4 the inverse, so every read moves Q.
        $display("step: back-to-back reads of different columns");
        for (int column = 0; column < 4; column++) begin
            write_word({4'd11, column[1:0]}, 4'b0001 << column);
            write_word({4'd4, column[1:0]}, ~(4'b0001 << column));
        end
        for (int column = 0; column < 4; column++) read({4'd11, column[1:0]});
        for (int column = 3; column >= 0; column--) begin
            read({4'd4, column[1:0]});
            read({4'd11, column[1:0]});
        end

        // Q through writes and idle
        $display("step: Q held through writes and with CLK held low");
        read(6'd20);
        held = memory[20];
        write_word(6'd20, ~held);
        write_word(6'd21, held);
        write_word(6'd22, ~held);
        read(6'd20);
        read(6'd37);
        hold_clock_low(30);
        write_word(6'd37, ~memory[37]);
        hold_clock_low(30);
        read(6'd37);

        // random operations
        $display("step: 100 random cycles, fixed seed");
        repeat (100) cycle($random(seed), $random(seed), $random(seed));

        // pins moving right after the edges
        $display("step: 40 random cycles with the pins moving 50 ps after each CLK edge");
        repeat (40) cycle_moving_pins($random(seed), $random(seed), $random(seed));
        read(6'd1);
        #(PERIOD / 4 - 0.1) check_q;

        $display("%0d reads judged", reads);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
