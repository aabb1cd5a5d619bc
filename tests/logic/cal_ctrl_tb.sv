// Calibration controller bench

`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam int EXPECTED_CYCLES = 27;
    localparam int CYCLE_LIMIT = 40;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       shunt;
    logic       swap;
    logic       cmp_clk;
    logic       done;

    logic [5:0] cold_code;
    logic       cold_shunt;
    logic       cold_swap;
    logic       cold_cmp_clk;
    logic       cold_done;

    // Amplifier balance point and comparator offset, in DAC steps
    real balance = 31.5;
    real offset = 0.0;

    int failures = 0;
    int done_rises = 0;

    cal_ctrl dut (
        .clk     (clk),
        .start   (start),
        .cmp     (cmp),
        .code    (code),
        .shunt   (shunt),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    // Second controller left in its unknown power-up state
    cal_ctrl cold (
        .clk     (clk),
        .start   (start),
        .cmp     (1'b0),
        .code    (cold_code),
        .shunt   (cold_shunt),
        .swap    (cold_swap),
        .cmp_clk (cold_cmp_clk),
        .done    (cold_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Behavioural amplifier and comparator
    // Code c raises outp - outn, and the latch holds its decision between clocks.
    function automatic logic comparator_high(input int trial_code, input logic swapped);
        real difference;
        difference = real'(trial_code) - balance;
        if (swapped)
            difference = -difference;
        return difference + offset > 0.0;
    endfunction

    always @(posedge cmp_clk)
        cmp <= comparator_high(int'(code), swap);

    always @(posedge done)
        done_rises++;

    // Reference search
    function automatic int search(input logic swapped);
        int result;
        int trial_code;
        logic high;
        result = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial_code = result | (1 << bit_index);
            high = comparator_high(trial_code, swapped);
            if (swapped ? high : !high)
                result = trial_code;
        end
        return result;
    endfunction

    function automatic int expected_code();
        return (search(1'b0) + search(1'b1) + 1) >> 1;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("  FAIL %s", message);
    endtask

    // Pulse start from now
    task automatic launch(input realtime width);
        fork
            begin
                start = 1'b1;
                #(width);
                start = 1'b0;
            end
        join_none
    endtask

    // Measure one calibration
    // Count rising clock edges from the start edge to done, and check that
    // done stays low all the way and rises exactly once.
    task automatic finish(input string name);
        int cycles;
        int rises_before;
        int expected;
        real residual;

        rises_before = done_rises;
        #0.01;
        if (done !== 1'b0)
            fail($sformatf("%s: done reads %b just after the start edge", name, done));

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (done !== 1'b0 && done !== 1'b1)
                fail($sformatf("%s: done unknown at cycle %0d", name, cycles));
        end

        expected = expected_code();
        residual = real'(code) - balance;
        $display("  %s: cycles = %0d, code = %0d (expected %0d), residual %0.2f LSB",
                 name, cycles, code, expected, residual);

        if (cycles != EXPECTED_CYCLES)
            fail($sformatf("%s: %0d cycles, expected %0d", name, cycles, EXPECTED_CYCLES));
        if (done_rises != rises_before + 1)
            fail($sformatf("%s: done rose %0d times", name, done_rises - rises_before));
        if (code !== expected[5:0])
            fail($sformatf("%s: code %0d, expected %0d", name, code, expected));
        if (shunt !== 1'b0 || swap !== 1'b0)
            fail($sformatf("%s: shunt %b and swap %b at the end", name, shunt, swap));
        if (balance > 4.0 && balance < 59.0 && offset > -3.0 && offset < 3.0
            && (residual < -1.0 || residual > 0.5))
            fail($sformatf("%s: residual %0.2f LSB outside -1 to +0.5", name, residual));
    endtask

    task automatic calibrate(input string name, input real new_balance, input real new_offset,
                             input realtime width);
        balance = new_balance;
        offset = new_offset;
        @(posedge clk);
        #(PERIOD * 0.3);
        launch(width);
        finish(name);
        wait (start == 1'b0);
        repeat (3) @(posedge clk);
    endtask

    // Restart a running calibration
    // Put the second start edge after the given number of clock edges of the
    // first run, which ends on edge EXPECTED_CYCLES.
    task automatic restart_after(input string name, input int edges);
        int rises_before;
        rises_before = done_rises;
        balance = 20.4;
        offset = 1.7;
        @(posedge clk);
        #(PERIOD * 0.3);
        launch(50.0);
        repeat (edges) @(posedge clk);
        #(PERIOD * 0.3);
        balance = 44.6;
        offset = -2.2;
        launch(50.0);
        finish(name);
        if (done_rises != rises_before + 1)
            fail($sformatf("%s: the interrupted run raised done", name));
        repeat (3) @(posedge clk);
    endtask

    initial begin
        $display("cal_ctrl bench");

        // First start with done high
        // Load the power-up state of a finished run, which the synthesised
        // controller may wake up in.
        force dut.done_reg = 1'b1;
        force dut.capture = 1'b0;
        force dut.start_sync = 2'b00;
        force dut.busy = 1'b0;
        #1;
        release dut.done_reg;
        release dut.capture;
        release dut.start_sync;
        release dut.busy;
        if (done !== 1'b1)
            fail("done does not read 1 before the first start");

        $display("first start with done high");
        balance = 30.3;
        offset = 2.0;
        #(PERIOD * 1.3);
        launch(150.0);

        // Check the cold controller within four edges
        fork
            begin
                repeat (4) @(posedge clk);
                #1;
                // Reduce with XOR, because Icarus 13 reports $isunknown of this
                // concatenation as 1 while every bit is known.
                if ((^{cold_code, cold_shunt, cold_swap, cold_cmp_clk, cold_done}) === 1'bx)
                    fail($sformatf("cold controller outputs %b %b %b %b %b four edges after start", cold_code, cold_shunt, cold_swap, cold_cmp_clk, cold_done));
                else
                    $display("  cold controller: every output known four edges after start");
            end
        join_none

        finish("first start");
        repeat (3) @(posedge clk);

        $display("restart after done");
        calibrate("restart after done", 12.7, -1.4, 50.0);

        $display("restart before the old run ends");
        restart_after("restart 2 cycles before the end", EXPECTED_CYCLES - 2);
        restart_after("restart 1 cycle before the end", EXPECTED_CYCLES - 1);
        restart_after("restart 3 cycles before the end", EXPECTED_CYCLES - 3);
        restart_after("restart during the first search", 12);

        $display("start pulse widths");
        calibrate("width 1 ns", 31.5, 0.0, 1.0);
        calibrate("width 50 ns", 50.5, 2.6, 50.0);
        calibrate("width 350 ns", 5.2, -3.4, 350.0);
        calibrate("width 5 us", 41.0, 1.0, 5000.0);

        $display("comparator offsets");
        calibrate("offset +2.9", 27.25, 2.9, 100.0);
        calibrate("offset -2.9", 27.75, -2.9, 100.0);
        calibrate("offset +0.4", 33.1, 0.4, 100.0);
        calibrate("offset -0.4", 33.9, -0.4, 100.0);
        calibrate("search clipped high", 62.0, 3.5, 100.0);
        calibrate("search clipped low", 1.0, -3.5, 100.0);

        if (failures == 0) begin
            $display("cal_ctrl bench PASS");
            $finish(0);
        end else begin
            $display("cal_ctrl bench FAIL: %0d failures", failures);
            $fatal(1, "cal_ctrl bench failed");
        end
    end

    // Watchdog
    initial begin
        #(PERIOD * 2000);
        $fatal(1, "watchdog: the bench did not finish");
    end

endmodule
