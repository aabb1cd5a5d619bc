// Controller with its trim loop

`timescale 1ns / 1ps

module calibration_rig (
    input logic clk,
    input logic start
);

    localparam int EXPECTED_CYCLES = 27;
    localparam int CYCLE_LIMIT = 40;
    localparam int CLEAR_EDGES = 4;
    localparam int SEARCH_BITS = 6;
    localparam real RESIDUAL_LIMIT = 0.75;

    logic [5:0] code;
    logic       shunt;
    logic       swap;
    logic       cmp_clk;
    logic       done;
    logic       cmp;

    int check_failures = 0;
    int done_rises = 0;
    int straight_clocks = 0;
    int swapped_clocks = 0;

    cal_ctrl controller (
        .clk     (clk),
        .start   (start),
        .cmp     (cmp),
        .code    (code),
        .shunt   (shunt),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    trim_loop loop (
        .code    (code),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .cmp     (cmp)
    );

    always @(posedge done)
        done_rises++;

    // Count comparator clocks by search
    always @(posedge cmp_clk)
        if (swap === 1'b1)
            swapped_clocks++;
        else
            straight_clocks++;

    // Find any x or z bit
    // Reduce with XOR, because Icarus 13 reports $isunknown of a
    // concatenation as 1 while every bit is known.
    function automatic logic has_unknown(input logic [15:0] bits);
        has_unknown = (^bits) === 1'bx;
    endfunction

    task automatic fail(input string message);
        check_failures++;
        $display("  FAIL %s", message);
    endtask

    // Measure one calibration
    // Call this just after the start edge. It counts rising clock edges up to
    // done and checks the outputs on every cycle once the clear is over. When
    // done is not expected, the calibration ends where the shunt opens, and
    // done must stay low throughout.
    task automatic measure(input string name, input int rises_before, input int expected_cycles,
                           input logic expect_done);
        int cycles;
        int lowest;
        int highest;
        logic finished;
        logic unknown_seen;
        logic shunt_open_seen;
        logic done_seen;
        real residual;

        #0.01;
        if (done !== 1'b0)
            fail($sformatf("%s: done reads %b just after the start edge", name, done));

        cycles = 0;
        finished = 1'b0;
        unknown_seen = 1'b0;
        shunt_open_seen = 1'b0;
        done_seen = 1'b0;
        while (!finished && cycles < CYCLE_LIMIT + 10) begin
            @(posedge clk);
            cycles++;
            #1;

            // Count the comparator clocks of this run alone
            if (cycles == CLEAR_EDGES) begin
                straight_clocks = 0;
                swapped_clocks = 0;
            end

            if (cycles >= CLEAR_EDGES && !unknown_seen
                && has_unknown({code, shunt, swap, cmp_clk, done})) begin
                unknown_seen = 1'b1;
                fail($sformatf("%s: unknown output at cycle %0d (code %b, shunt %b, swap %b, cmp_clk %b, done %b)",
                               name, cycles, code, shunt, swap, cmp_clk, done));
            end

            if (expect_done) begin
                finished = done === 1'b1;
                if (cycles >= CLEAR_EDGES && done === 1'b0 && shunt !== 1'b1 && !shunt_open_seen) begin
                    shunt_open_seen = 1'b1;
                    fail($sformatf("%s: shunt reads %b at cycle %0d before done", name, shunt, cycles));
                end
            end else begin
                finished = cycles >= CLEAR_EDGES && shunt === 1'b0;
                if (done !== 1'b0 && !done_seen) begin
                    done_seen = 1'b1;
                    fail($sformatf("%s: done reads %b at cycle %0d", name, done, cycles));
                end
            end
        end

        lowest = loop.lowest_code();
        highest = loop.highest_code();
        residual = loop.residual_lsb(int'(code));
        if (lowest == highest)
            $display("  %s: %0d cycles, code %0d (expected %0d), residual %0.2f LSB, done %b",
                     name, cycles, code, lowest, residual, done);
        else
            $display("  %s: %0d cycles, code %0d (expected %0d to %0d), residual %0.2f LSB, done %b",
                     name, cycles, code, lowest, highest, residual, done);

        // Check the end of the sequence
        if (expect_done) begin
            if (done !== 1'b1)
                fail($sformatf("%s: done did not rise within %0d cycles", name, cycles));
            else if (cycles > CYCLE_LIMIT)
                fail($sformatf("%s: %0d cycles, above the limit of %0d", name, cycles, CYCLE_LIMIT));
            else if (cycles != expected_cycles)
                fail($sformatf("%s: %0d cycles, expected %0d", name, cycles, expected_cycles));
            if (done_rises != rises_before + 1)
                fail($sformatf("%s: done rose %0d times", name, done_rises - rises_before));
        end else begin
            if (shunt !== 1'b0)
                fail($sformatf("%s: the shunt did not open within %0d cycles", name, cycles));
            else if (cycles != expected_cycles)
                fail($sformatf("%s: the shunt opened after %0d cycles, expected %0d", name, cycles, expected_cycles));
            if (done_rises != rises_before)
                fail($sformatf("%s: done rose %0d times, expected never", name, done_rises - rises_before));
        end

        if (has_unknown(code) || int'(code) < lowest || int'(code) > highest)
            fail($sformatf("%s: code %0d outside %0d to %0d", name, code, lowest, highest));
        if (shunt !== 1'b0 || swap !== 1'b0)
            fail($sformatf("%s: shunt %b and swap %b at the end", name, shunt, swap));
        if (straight_clocks != SEARCH_BITS || swapped_clocks != SEARCH_BITS)
            fail($sformatf("%s: %0d straight and %0d swapped comparator clocks, expected %0d each",
                           name, straight_clocks, swapped_clocks, SEARCH_BITS));

        // Bound the residual
        // Two truncating searches half an LSB apart, averaged and rounded half
        // up, leave at most 0.75 LSB while neither search reaches an end.
        if (loop.noise_bound == 0.0 && loop.searches_inside()
            && (residual < -RESIDUAL_LIMIT || residual > RESIDUAL_LIMIT))
            fail($sformatf("%s: residual %0.2f LSB beyond %0.2f", name, residual, RESIDUAL_LIMIT));
    endtask

    // Check the finished state for some cycles
    task automatic hold_after_end(input string name, input int edges, input logic expect_done);
        logic [5:0] final_code;
        int clocks_before;
        int rises_before;
        final_code = code;
        clocks_before = straight_clocks + swapped_clocks;
        rises_before = done_rises;
        repeat (edges) @(posedge clk);
        #1;
        if (done !== expect_done || code !== final_code || shunt !== 1'b0)
            fail($sformatf("%s: done %b, code %0d and shunt %b after the end, expected %b, %0d and 0",
                           name, done, code, shunt, expect_done, final_code));
        if (done_rises != rises_before)
            fail($sformatf("%s: done rose %0d times after the end", name, done_rises - rises_before));
        if (straight_clocks + swapped_clocks != clocks_before)
            fail($sformatf("%s: the comparator was clocked after the end", name));
    endtask

endmodule
