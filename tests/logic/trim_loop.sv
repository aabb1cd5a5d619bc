// Behavioural trim loop

`timescale 1ns / 1ps

module trim_loop (
    input  logic [5:0] code,
    input  logic       swap,
    input  logic       cmp_clk,
    output logic       cmp
);

    localparam real GAIN = 4.0;
    localparam real LSB_MV = 0.28;
    localparam real DECISION_DELAY = 5.0;

    // Amplifier input offset, comparator offset at its own input, and the
    // bound of the comparator's noise, all in mV
    real amplifier_offset = 0.0;
    real comparator_offset = 0.0;
    real noise_bound = 0.0;
    int  seed = 1;

    // Comparator output stuck at stuck_level while stuck is set
    logic stuck = 1'b0;
    logic stuck_level = 1'b0;

    initial cmp = 1'bx;

    // Trim DAC in LSB at the amplifier input
    // Count unit currents into ap and an as the DAC steers them. The steered
    // half unit sits at ap while swap is low and at an while it is high, and
    // the fixed half unit always feeds an.
    function automatic real trim_lsb(input int trim_code, input logic swapped);
        real into_ap;
        real into_an;
        into_ap = real'(trim_code) + (swapped ? 0.0 : 0.5);
        into_an = real'(63 - trim_code) + 0.5 + (swapped ? 0.5 : 0.0);
        return (into_ap - into_an) / 2.0;
    endfunction

    // Differential output outp - outn in mV
    function automatic real output_mv(input int trim_code, input logic swapped);
        return GAIN * (amplifier_offset + LSB_MV * trim_lsb(trim_code, swapped));
    endfunction

    // Comparator input cp - cn after the swap
    function automatic real comparator_input_mv(input int trim_code, input logic swapped);
        real difference;
        difference = output_mv(trim_code, swapped);
        return swapped ? -difference : difference;
    endfunction

    function automatic logic decision(input int trim_code, input logic swapped, input real noise);
        if (stuck)
            return stuck_level;
        return comparator_input_mv(trim_code, swapped) + comparator_offset + noise > 0.0;
    endfunction

    // Draw a noise sample within the bound
    // Add two uniform draws from the fixed seed, which gives a peaked
    // distribution that never leaves the bound.
    function automatic real noise_sample();
        real first;
        real second;
        first = real'($random(seed) % 1000) / 1000.0;
        second = real'($random(seed) % 1000) / 1000.0;
        return noise_bound * (first + second) / 2.0;
    endfunction

    // StrongARM evaluation on the rising edge of its clock
    always @(posedge cmp_clk) begin
        logic result;
        if ((^{code, swap}) === 1'bx)
            result = 1'bx;
        else
            result = decision(int'(code), swap, noise_sample());
        cmp <= #(DECISION_DELAY) result;
    end

    // Trip code of one search
    // Scan every code and return the highest one at which the amplifier still
    // sits below balance as the search sees it, with the noise held at one
    // value. The straight search keeps a code while the comparator reads low,
    // and the swapped one while it reads high.
    function automatic int trip_code(input logic swapped, input real noise);
        int trip;
        logic high;
        trip = 0;
        for (int trial = 1; trial < 64; trial++) begin
            high = decision(trial, swapped, noise);
            if (swapped ? high : !high)
                trip = trial;
        end
        return trip;
    endfunction

    function automatic int rounded_average(input int first, input int second);
        return int'($floor((real'(first) + real'(second)) / 2.0 + 0.5));
    endfunction

    // Range of codes that the calibration may end on
    // Every comparator decision is right outside the noise band, so each
    // search ends between its trip codes at the two ends of the band.
    function automatic int lowest_code();
        return rounded_average(trip_code(1'b0, noise_bound), trip_code(1'b1, -noise_bound));
    endfunction

    function automatic int highest_code();
        return rounded_average(trip_code(1'b0, -noise_bound), trip_code(1'b1, noise_bound));
    endfunction

    // Residual input offset in LSB at a code with the inputs straight
    function automatic real residual_lsb(input int trim_code);
        return amplifier_offset / LSB_MV + trim_lsb(trim_code, 1'b0);
    endfunction

    // True when neither search reaches an end of the code range
    function automatic logic searches_inside();
        int codes[4];
        codes = '{trip_code(1'b0, noise_bound), trip_code(1'b0, -noise_bound),
                  trip_code(1'b1, noise_bound), trip_code(1'b1, -noise_bound)};
        foreach (codes[i])
            if (codes[i] == 0 || codes[i] == 63)
                return 1'b0;
        return 1'b1;
    endfunction

endmodule
