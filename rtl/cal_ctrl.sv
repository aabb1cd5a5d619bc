// Offset calibration controller

module cal_ctrl (
    input  logic       clk,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       shunt,
    output logic       swap,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    // Steps counted from the last cycle of the clear
    // Wait six more cycles with the shunt closed, because the bias filters
    // settle through their bypass switches only once the shunt has closed.
    localparam logic [4:0] FIRST_SEARCH = 5'd6;
    localparam logic [4:0] FIRST_LAST_BIT = 5'd12;
    localparam logic [4:0] SECOND_SEARCH = 5'd14;
    localparam logic [4:0] SECOND_LAST_BIT = 5'd20;
    localparam logic [4:0] AVERAGE = 5'd21;
    localparam logic [4:0] FINISH = 5'd22;

    logic       capture;
    logic [1:0] start_sync;
    logic       restart;

    logic [4:0] step;
    logic       busy;
    logic [5:0] trial;
    logic [5:0] first_code;
    logic       done_reg;
    logic       cmp_enable;
    logic       rails_apart;
    logic       clk_inverted;

    logic       keep;
    logic [5:0] resolved;
    logic [6:0] code_sum;
    logic       opposite_rails;

    // Start edge capture
    // Set the flop on start's rising edge and clear it from the clock domain,
    // so that a pulse of any width triggers exactly one calibration. A start
    // edge that arrives while the clear is held merges with the one being served.
    always_ff @(posedge start or posedge start_sync[1]) begin
        if (start_sync[1])
            capture <= 1'b0;
        else
            capture <= 1'b1;
    end

    // Two-flop synchroniser
    always_ff @(posedge clk)
        start_sync <= {start_sync[0], capture};

    assign restart = start_sync[1];

    // Successive approximation step
    assign keep = swap ? cmp : ~cmp;
    assign resolved = (keep ? code : code & ~trial) | (trial >> 1);
    assign code_sum = {1'b0, first_code} + {1'b0, code} + 7'd1;

    // Stuck comparator
    // A comparator stuck high or low ends the two searches at opposite rails,
    // while an offset beyond the trim range drives both to the same rail.
    assign opposite_rails = first_code == 6'd0 && code == 6'd63
                            || first_code == 6'd63 && code == 6'd0;

    // Calibration sequence
    // The synchroniser output stays high for two cycles, which hold the
    // controller cleared and count as the shunt's settling time.
    always_ff @(posedge clk) begin
        if (restart) begin
            step <= 5'd0;
            busy <= 1'b1;
            code <= MID_CODE;
            trial <= FIRST_TRIAL;
            shunt <= 1'b1;
            swap <= 1'b0;
            cmp_enable <= 1'b0;
            done_reg <= 1'b0;
        end else if (busy) begin
            step <= step + 5'd1;

            // Start the first search at mid-code
            if (step == FIRST_SEARCH)
                cmp_enable <= 1'b1;

            // Resolve one bit a cycle
            if (step > FIRST_SEARCH && step <= FIRST_LAST_BIT
                || step > SECOND_SEARCH && step <= SECOND_LAST_BIT) begin
                code <= resolved;
                trial <= trial >> 1;
            end

            // Keep the first code and swap the inputs
            if (step == FIRST_LAST_BIT) begin
                first_code <= resolved;
                code <= MID_CODE;
                trial <= FIRST_TRIAL;
                swap <= 1'b1;
                cmp_enable <= 1'b0;
            end

            // Start the second search
            if (step == SECOND_SEARCH)
                cmp_enable <= 1'b1;

            if (step == SECOND_LAST_BIT)
                cmp_enable <= 1'b0;

            // Apply the rounded average
            if (step == AVERAGE) begin
                code <= code_sum[6:1];
                swap <= 1'b0;
                rails_apart <= opposite_rails;
            end

            // Open the shunt and finish
            // Leave done low after searches at opposite rails, which no
            // working comparator gives, until the next start.
            if (step == FINISH) begin
                shunt <= 1'b0;
                done_reg <= ~rails_apart;
                busy <= 1'b0;
            end
        end
    end

    // Comparator clock gate
    // Gate the inverted clock in the kit's integrated clock-gating cell, whose
    // latch passes the enable while the inverted clock is low and holds it
    // while it is high. Instantiate both cells, so that synthesis keeps them
    // and OpenSTA times the enable against the latch from the cell's Liberty.
    sg13g2_inv_1 clock_inverter (
        .A (clk),
        .Y (clk_inverted)
    );

    sg13g2_lgcp_1 comparator_clock_gate (
        .CLK  (clk_inverted),
        .GATE (cmp_enable),
        .GCLK (cmp_clk)
    );

    // Hide a stale done
    // Force done low from the start edge until the clear has reached done_reg,
    // first through the capture flop and then through the synchroniser output.
    assign done = done_reg & ~(capture | start_sync[1]);

endmodule
