// Calibration controller bench

`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real START_PHASE = 0.3;
    localparam int CLEAR_EDGES = 4;
    localparam int STUCK_HOLD_EDGES = 20;

    logic clk = 1'b0;
    logic start = 1'b0;

    int cases = 0;
    int failed_cases = 0;
    logic cold_finished = 1'b0;

    // Controller under test, and a second one left in its unknown power-up state
    calibration_rig dut (.clk(clk), .start(start));
    calibration_rig cold (.clk(clk), .start(start));

    always #(PERIOD / 2) clk = ~clk;

    task automatic begin_case(input string name);
        cases++;
        dut.check_failures = 0;
    endtask

    task automatic end_case();
        if (dut.check_failures != 0)
            failed_cases++;
    endtask

    // Load the trim loop of the controller under test
    task automatic set_loop(input real amplifier_offset, input real comparator_offset,
                            input real noise_bound);
        dut.loop.amplifier_offset = amplifier_offset;
        dut.loop.comparator_offset = comparator_offset;
        dut.loop.noise_bound = noise_bound;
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

    // One calibration from a settled controller
    // Place the start edge at the given fraction of the clock period.
    task automatic calibrate_at(input string name, input real amplifier_offset,
                                input real comparator_offset, input real noise_bound,
                                input realtime width, input real phase);
        int rises_before;
        begin_case(name);
        set_loop(amplifier_offset, comparator_offset, noise_bound);
        @(posedge clk);
        #(PERIOD * phase);
        rises_before = dut.done_rises;
        launch(width);
        dut.measure(name, rises_before, dut.EXPECTED_CYCLES, 1'b1);
        dut.hold_after_end(name, 3, 1'b1);
        wait (start == 1'b0);
        repeat (3) @(posedge clk);
        end_case();
    endtask

    task automatic calibrate(input string name, input real amplifier_offset,
                             input real comparator_offset, input real noise_bound,
                             input realtime width);
        calibrate_at(name, amplifier_offset, comparator_offset, noise_bound, width, START_PHASE);
    endtask

    // One calibration with the comparator stuck
    // Both searches end at opposite rails, so expect the whole sequence with
    // the shunt open and the rounded average applied, but done left low until
    // the next start.
    task automatic calibrate_stuck(input string name, input logic level);
        int rises_before;
        begin_case(name);
        set_loop(0.5, 0.0, 0.0);
        dut.loop.stuck_level = level;
        dut.loop.stuck = 1'b1;
        @(posedge clk);
        #(PERIOD * START_PHASE);
        rises_before = dut.done_rises;
        launch(100.0);
        dut.measure(name, rises_before, dut.EXPECTED_CYCLES, 1'b0);
        dut.hold_after_end(name, STUCK_HOLD_EDGES, 1'b0);
        dut.loop.stuck = 1'b0;
        end_case();
    endtask

    // Restart a running calibration
    // Put the second start edge after the given number of clock edges of the
    // first run, and change the loop so that a result of the first run shows.
    // A start edge before the clear ends merges with the first, so that run
    // ends on its own count and the search still follows the second edge.
    task automatic restart_after(input string name, input int edges);
        int rises_before;
        int expected_cycles;
        expected_cycles = edges < CLEAR_EDGES ? dut.EXPECTED_CYCLES - edges : dut.EXPECTED_CYCLES;
        begin_case(name);
        set_loop(3.108, 1.904, 0.0);
        @(posedge clk);
        #(PERIOD * START_PHASE);
        rises_before = dut.done_rises;
        launch(50.0);
        repeat (edges) @(posedge clk);
        #(PERIOD * START_PHASE);
        set_loop(-3.668, -2.464, 0.0);
        launch(50.0);
        dut.measure(name, rises_before, expected_cycles, 1'b1);
        dut.hold_after_end(name, 3, 1'b1);
        repeat (3) @(posedge clk);
        end_case();
    endtask

    // First start from the unknown state
    // Run the cold controller through its first calibration beside the first
    // case. Nothing in it has been forced or reset.
    task automatic cold_start();
        int rises_before;
        cases++;
        cold.loop.amplifier_offset = -1.9;
        cold.loop.comparator_offset = 1.3;
        rises_before = cold.done_rises;
        wait (start == 1'b1);
        fork
            begin
                repeat (CLEAR_EDGES) @(posedge clk);
                #1;
                if (cold.has_unknown({cold.code, cold.shunt, cold.swap, cold.cmp_clk, cold.done}))
                    cold.fail($sformatf("first start from the unknown state: outputs %b %b %b %b %b four edges after start",
                                        cold.code, cold.shunt, cold.swap, cold.cmp_clk, cold.done));
                else
                    $display("  first start from the unknown state: every output known four edges after start");
            end
        join_none
        cold.measure("first start from the unknown state", rises_before, cold.EXPECTED_CYCLES, 1'b1);
        cold.hold_after_end("first start from the unknown state", 3, 1'b1);
        if (cold.check_failures != 0)
            failed_cases++;
        cold_finished = 1'b1;
    endtask

    initial begin
        int rises_before;
        $display("cal_ctrl bench");

        // First start with done high
        // Load the power-up state of a finished run, which the synthesised
        // controller may wake up in.
        force dut.controller.done_reg = 1'b1;
        force dut.controller.capture = 1'b0;
        force dut.controller.start_sync = 2'b00;
        force dut.controller.busy = 1'b0;
        #1;
        release dut.controller.done_reg;
        release dut.controller.capture;
        release dut.controller.start_sync;
        release dut.controller.busy;

        $display("first start with done high, and the cold controller beside it");
        begin_case("first start with done high");
        if (dut.done !== 1'b1)
            dut.fail("done does not read 1 before the first start");
        set_loop(0.336, 2.24, 0.0);
        fork
            cold_start();
        join_none
        #(PERIOD * 1.3);
        rises_before = dut.done_rises;
        launch(150.0);
        dut.measure("first start with done high", rises_before, dut.EXPECTED_CYCLES, 1'b1);
        wait (cold_finished);
        repeat (5) @(posedge clk);
        end_case();

        $display("restart after done");
        calibrate("restart after done", 5.264, -1.568, 0.0, 50.0);

        $display("restart before the old run ends");
        restart_after("restart 2 cycles before the end", dut.EXPECTED_CYCLES - 2);
        restart_after("restart 1 cycle before the end", dut.EXPECTED_CYCLES - 1);
        restart_after("restart 3 cycles before the end", dut.EXPECTED_CYCLES - 3);
        restart_after("restart during the first search", 12);
        restart_after("restart during the second search", 20);
        restart_after("restart 1 cycle after the start", 1);
        restart_after("restart during the clear", 2);

        $display("start pulse widths");
        calibrate("width 1 ns", 0.0, 0.0, 0.0, 1.0);
        calibrate("width 20 ns", 1.61, 0.0, 0.0, 20.0);
        calibrate("width 50 ns", -5.32, 2.912, 0.0, 50.0);
        calibrate("width 350 ns", 7.364, -3.808, 0.0, 350.0);
        calibrate("width 1 us", -4.47, -0.6, 0.0, 1000.0);
        calibrate("width 5 us", -2.66, 1.12, 0.0, 5000.0);
        calibrate_at("start 1 ns before a clock edge", 2.95, 0.0, 0.0, 100.0, 0.99);
        calibrate_at("start 1 ns after a clock edge", -2.95, 0.0, 0.0, 100.0, 0.01);

        $display("comparator offsets");
        calibrate("offset +3.25 mV", 1.19, 3.248, 0.0, 100.0);
        calibrate("offset -3.25 mV", 1.05, -3.248, 0.0, 100.0);
        calibrate("offset +0.45 mV", -0.448, 0.448, 0.0, 100.0);
        calibrate("offset -0.45 mV", -0.672, -0.448, 0.0, 100.0);
        calibrate("offset +6.0 mV", 1.0, 6.0, 0.0, 100.0);
        calibrate("offset -6.0 mV", 1.0, -6.0, 0.0, 100.0);
        calibrate("offset +7.5 mV", -1.7, 7.5, 0.0, 100.0);
        calibrate("offset -7.5 mV", -1.7, -7.5, 0.0, 100.0);
        calibrate("search clipped high", -8.54, 3.92, 0.0, 100.0);
        calibrate("search clipped low", 8.54, -3.92, 0.0, 100.0);

        $display("stuck comparator");
        calibrate_stuck("comparator stuck high", 1'b1);
        calibrate_stuck("comparator stuck low", 1'b0);

        $display("amplifier offsets");
        calibrate("amplifier +0.50 mV", 0.5, 0.0, 0.0, 100.0);
        calibrate("amplifier -0.50 mV", -0.5, 0.0, 0.0, 100.0);
        calibrate("amplifier +0.37 mV", 0.37, 0.0, 0.0, 100.0);
        calibrate("amplifier -0.23 mV", -0.23, 0.0, 0.0, 100.0);
        calibrate("amplifier +2.10 mV", 2.1, 0.0, 0.0, 100.0);
        calibrate("amplifier -2.30 mV", -2.3, 0.0, 0.0, 100.0);
        calibrate("amplifier +4.45 mV", 4.45, 0.0, 0.0, 100.0);
        calibrate("amplifier -5.15 mV", -5.15, 0.0, 0.0, 100.0);
        calibrate("amplifier +6.70 mV", 6.7, 0.0, 0.0, 100.0);
        calibrate("amplifier -7.90 mV", -7.9, 0.0, 0.0, 100.0);
        calibrate("amplifier +8.60 mV, near code 0", 8.6, 0.0, 0.0, 100.0);
        calibrate("amplifier +12 mV, beyond the range", 12.0, 0.0, 0.0, 100.0);
        calibrate("amplifier -12 mV, beyond the range", -12.0, 0.0, 0.0, 100.0);
        calibrate("amplifier -9.5 mV and offset -2 mV, beyond the range", -9.5, -2.0, 0.0, 100.0);

        $display("comparator noise");
        calibrate("noise 0.2 mV, amplifier +0.91 mV", 0.91, 0.0, 0.2, 100.0);
        calibrate("noise 0.2 mV, amplifier -2.17 mV", -2.17, 0.56, 0.2, 100.0);
        calibrate("noise 0.3 mV, amplifier +0.9 mV", 0.9, 0.0, 0.3, 100.0);
        calibrate("noise 0.3 mV, amplifier -2.2 mV", -2.2, 1.5, 0.3, 100.0);
        calibrate("noise 0.3 mV, amplifier +3.1 mV", 3.1, -1.5, 0.3, 100.0);
        calibrate("noise 1 mV, amplifier -0.6 mV", -0.6, 0.7, 1.0, 100.0);
        calibrate("noise 1 mV, amplifier +5.3 mV", 5.3, -2.5, 1.0, 100.0);
        calibrate("noise 1 mV at a trip point", 0.0, 0.0, 1.0, 100.0);

        $display("cal_ctrl bench: %0d cases, %0d failed", cases, failed_cases);
        if (failed_cases == 0)
            $display("cal_ctrl bench PASS");
        else
            $display("cal_ctrl bench FAIL");
        $finish(0);
    end

    // Watchdog
    initial begin
        #(PERIOD * 20000);
        $fatal(1, "watchdog: the bench did not finish");
    end

endmodule
