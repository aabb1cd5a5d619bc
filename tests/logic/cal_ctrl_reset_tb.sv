// Calibration controller reset test

`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int KNOWN_EDGES = 4;
    localparam int CYCLE_LIMIT = 40;
    localparam int EDGES_AFTER_DONE = 20;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       shunt;
    logic       swap;
    logic       cmp_clk;
    logic       done;

    logic [9:0] outputs;
    logic [9:0] unknown_bits = '0;
    logic       checking = 1'b0;
    int         unknown_events = 0;

    // Leave every flop of the controller at its power-up x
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

    // Comparator output stays x until its first clock
    trim_loop loop (
        .code    (code),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .cmp     (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    assign outputs = {code, shunt, swap, cmp_clk, done};

    // Count clock edges from the start edge
    int edges_since_start = -1;
    always @(posedge start)
        edges_since_start = 0;
    always @(posedge clk)
        if (edges_since_start >= 0)
            edges_since_start++;

    function automatic int count_unknown(input logic [9:0] bits);
        int count;
        count = 0;
        foreach (bits[i])
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Record unknown output bits
    task automatic record();
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_bits[i])
                    $display("  unknown output bit %0d at %0.1f ns: code %b shunt %b swap %b cmp_clk %b done %b",
                             i, $realtime, code, shunt, swap, cmp_clk, done);
                unknown_bits[i] = 1'b1;
                unknown_events++;
            end
    endtask

    // Look at every change of the outputs and at both clock edges, so that
    // a short x between two known values is also seen.
    always @(outputs or posedge clk or negedge clk) begin
        #0;
        if (checking)
            record();
    end

    initial begin
        int edges;

        $display("cal_ctrl reset test");
        loop.amplifier_offset = 1.3;
        loop.comparator_offset = -0.8;

        // Confirm the unknown start
        #(PERIOD * 0.25);
        $display("before start: %0d of 10 output bits unknown", count_unknown(outputs));
        if (count_unknown(outputs) != 10)
            $fatal(1, "the controller did not start from the unknown state");

        // Give one start pulse between clock edges
        repeat (3) @(posedge clk);
        #(PERIOD * 0.3);
        $display("start pulse at %0.1f ns", $realtime);
        start = 1'b1;
        #(PERIOD * 1.5);
        start = 1'b0;

        // Check from the fourth clock edge after the start edge
        wait (edges_since_start == KNOWN_EDGES);
        #1;
        $display("checking outputs from %0.1f ns", $realtime);
        checking = 1'b1;
        record();

        edges = KNOWN_EDGES;
        while (done !== 1'b1 && edges < CYCLE_LIMIT + 10) begin
            @(posedge clk);
            edges++;
            #1;
        end
        if (done !== 1'b1)
            $fatal(1, "done did not rise within %0d clock edges of the start", edges);
        $display("done at clock edge %0d after the start, code %0d", edges, code);

        repeat (EDGES_AFTER_DONE) @(posedge clk);
        #1;
        $display("checked through %0d clock edges after done", EDGES_AFTER_DONE);

        $display("cal_ctrl reset test: %0d unknown output bits, %0d unknown samples",
                 $countones(unknown_bits), unknown_events);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(PERIOD * 200);
        $fatal(1, "watchdog: the reset test did not finish");
    end

endmodule
