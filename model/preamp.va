// nascent-gain preamplifier model

`include "constants.vams"
`include "disciplines.vams"

module preamp_model(vcc, gnd, inp, inn, outp, outn, code, swap);
    inout vcc, gnd, inp, inn, outp, outn;
    input code, swap;
    electrical vcc, gnd, inp, inn, outp, outn, code, swap;
    electrical ap, an, noise_node;

    // First stage
    parameter real first_tail = 1.8e-3 from (0:inf);               // S1 tail, emitter current of both sides
    parameter real first_beta = 800 from (1:inf);                   // S1 current gain
    parameter real first_ideality = 1.02 from (0.5:3);              // S1 pair emission coefficient
    parameter real first_diode_ideality = 1.02 from (0.5:3);        // S1 diode emission coefficient
    parameter real first_diode_saturation = 1e-16 from (0:inf);     // S1 diode group saturation current
    parameter real first_bleed = 0.3e-3 from [0:inf);               // S1 PMOS bleed a side
    parameter real first_clamp_specific = 1e-6 from (0:inf);        // S1 clamp specific current
    parameter real first_clamp_threshold = -0.5;                    // S1 clamp threshold, node against vcc
    parameter real first_clamp_slope = 1.3 from (0.5:5);            // S1 clamp slope factor on its source voltage
    parameter real first_floor = 1e-12 from (0:inf);                // S1 diode current floor
    parameter real first_conductance = 0 from [0:inf);              // S1 bleed and collector output conductance a side
    parameter real first_capacitance = 1e-12 from [0:inf);          // S1 output node capacitance

    // Second stage
    parameter real second_tail = 1e-3 from (0:inf);                 // S2 tail, emitter current of both sides
    parameter real second_beta = 800 from (1:inf);                  // S2 current gain
    parameter real second_ideality = 1.02 from (0.5:3);             // S2 pair emission coefficient
    parameter real second_diode_ideality = 1.02 from (0.5:3);       // S2 diode emission coefficient
    parameter real second_diode_saturation = 5e-17 from (0:inf);    // S2 diode group saturation current
    parameter real second_bleed = 0.25e-3 from [0:inf);             // S2 PMOS bleed a side
    parameter real second_clamp_specific = 1e-6 from (0:inf);       // S2 clamp specific current
    parameter real second_clamp_threshold = -0.5;                   // S2 clamp threshold, node against vcc
    parameter real second_clamp_slope = 1.3 from (0.5:5);           // S2 clamp slope factor on its source voltage
    parameter real second_floor = 1e-12 from (0:inf);               // S2 diode current floor
    parameter real second_conductance = 0 from [0:inf);             // S2 bleed and collector output conductance a side
    parameter real second_capacitance = 0.2e-12 from [0:inf);       // S2 output node capacitance without the load

    // Base-current compensation
    parameter real dummy_share = 0.25 from [0:inf);                 // dummy base current against the S2 base current
    parameter real return_ratio = 1.0 from [0:inf);                 // returned current against S2 and dummy base currents

    // Trim DAC
    parameter real dac_unit = 4.75e-6 from [0:inf);                 // unit current, one LSB
    parameter real dac_half = 2.375e-6 from [0:inf);                // half-size unit current
    parameter real bit_error_0 = 0;                                 // relative error of bit 0
    parameter real bit_error_1 = 0;                                 // relative error of bit 1
    parameter real bit_error_2 = 0;                                 // relative error of bit 2
    parameter real bit_error_3 = 0;                                 // relative error of bit 3
    parameter real bit_error_4 = 0;                                 // relative error of bit 4
    parameter real bit_error_5 = 0;                                 // relative error of bit 5
    parameter real half_error = 0;                                  // relative error of the steered half unit
    parameter real fixed_half_error = 0;                            // relative error of the fixed half unit

    // Input
    parameter real input_offset = 0;                                // offset referred to the pair input
    parameter real input_noise = 1.8e-9 from [0:inf);               // white input noise density, V/rtHz

    real vt, code_value, weight, bit, dac_p, dac_n, half_share;
    real v1, tanh1, emitter_an, emitter_ap, collector_an, collector_ap;
    real v2, tanh2, emitter_outn, emitter_outp, collector_outn, collector_outp;
    real base_load_ap, base_load_an, diode_ap, diode_an, diode_outp, diode_outn;
    real alpha1, alpha2, rest_ap, rest_an, rest_out;
    integer k;

    // Smooth maximum, differentiable everywhere
    analog function real smooth_max;
        input a, b, width;
        real a, b, width;
        begin
            smooth_max = 0.5 * (a + b + sqrt((a - b) * (a - b) + 4.0 * width * width));
        end
    endfunction

    // Diode voltage of a stage output with its clamp
    // The diodes carry smooth_max(excess, least) while the clamp is off. Once
    // the node rises far enough, the clamp takes part of the excess, and the
    // bleeds and collectors give or take current as the node moves from rest,
    // so solve Is exp(v / n VT) = excess + clamp(-v) - g (v - rest) by Newton
    // steps from that start.
    analog function real diode_voltage;
        input excess, saturation, ideality, least, specific, threshold, slope, conductance, rest, thermal;
        real excess, saturation, ideality, least, specific, threshold, slope, conductance, rest, thermal;
        real v, diode, x, soft, logistic, clamp, residual, gradient, change;
        integer i;
        begin
            v = ideality * thermal * ln(smooth_max(excess, least, least) / saturation);
            for (i = 0; i < 40; i = i + 1) begin
                diode = saturation * exp(v / (ideality * thermal));
                x = (-v - threshold) / (2.0 * slope * thermal);
                soft = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
                logistic = 1.0 / (1.0 + exp(-x));
                clamp = specific * soft * soft;
                residual = diode - excess - clamp + conductance * (v - rest);
                gradient = diode / (ideality * thermal) + specific * soft * logistic / (slope * thermal) + conductance;
                change = residual / gradient;
                v = v - min(max(change, -0.05), 0.05);
            end
            diode_voltage = v;
        end
    endfunction

    analog begin
        vt = $vt;
        alpha1 = first_beta / (first_beta + 1.0);
        alpha2 = second_beta / (second_beta + 1.0);

        // Decode the trim code
        code_value = floor(V(code, gnd) + 0.5);
        if (code_value < 0) code_value = 0;
        if (code_value > 63) code_value = 63;
        dac_p = 0;
        dac_n = 0;
        for (k = 0; k < 6; k = k + 1) begin
            weight = pow(2.0, k);
            bit = floor(code_value / weight) - 2.0 * floor(code_value / (2.0 * weight));
            case (k)
                0: weight = weight * (1.0 + bit_error_0);
                1: weight = weight * (1.0 + bit_error_1);
                2: weight = weight * (1.0 + bit_error_2);
                3: weight = weight * (1.0 + bit_error_3);
                4: weight = weight * (1.0 + bit_error_4);
                default: weight = weight * (1.0 + bit_error_5);
            endcase
            dac_p = dac_p + bit * weight * dac_unit;
            dac_n = dac_n + (1.0 - bit) * weight * dac_unit;
        end

        // Steer the half unit to ap while swap is low
        half_share = min(max(V(swap, gnd), 0.0), 1.0);
        dac_p = dac_p + (1.0 - half_share) * dac_half * (1.0 + half_error);
        dac_n = dac_n + half_share * dac_half * (1.0 + half_error) + dac_half * (1.0 + fixed_half_error);

        // Make the input noise across 1 ohm
        I(noise_node, gnd) <+ V(noise_node, gnd);
        I(noise_node, gnd) <+ white_noise(input_noise * input_noise, "input");

        // Split the S1 tail
        v1 = V(inp, inn) - input_offset + V(noise_node, gnd);
        tanh1 = tanh(v1 / (2.0 * first_ideality * vt));
        emitter_an = 0.5 * first_tail * (1.0 + tanh1);
        emitter_ap = 0.5 * first_tail * (1.0 - tanh1);
        collector_an = alpha1 * emitter_an;
        collector_ap = alpha1 * emitter_ap;

        // Draw the S1 base currents through the source
        I(inp, gnd) <+ emitter_an - collector_an;
        I(inn, gnd) <+ emitter_ap - collector_ap;

        // Split the S2 tail
        v2 = V(ap, an);
        tanh2 = tanh(v2 / (2.0 * second_ideality * vt));
        emitter_outn = 0.5 * second_tail * (1.0 + tanh2);
        emitter_outp = 0.5 * second_tail * (1.0 - tanh2);
        collector_outn = alpha2 * emitter_outn;
        collector_outp = alpha2 * emitter_outp;

        // Load the S1 nodes with the unreturned S2 and dummy base currents
        base_load_ap = (1.0 - return_ratio) * (1.0 + dummy_share) * (emitter_outn - collector_outn);
        base_load_an = (1.0 - return_ratio) * (1.0 + dummy_share) * (emitter_outp - collector_outp);

        // Find the S1 diode currents at rest
        rest_ap = smooth_max(0.5 * first_tail * alpha1 - first_bleed - dac_p, first_floor, first_floor);
        rest_an = smooth_max(0.5 * first_tail * alpha1 - first_bleed - dac_n, first_floor, first_floor);

        // Carry the rest in the S1 diodes and clamps
        diode_ap = diode_voltage(collector_ap + base_load_ap - first_bleed - dac_p, first_diode_saturation,
            first_diode_ideality, first_floor, first_clamp_specific, first_clamp_threshold, first_clamp_slope,
            first_conductance, first_diode_ideality * vt * ln(rest_ap / first_diode_saturation), vt);
        diode_an = diode_voltage(collector_an + base_load_an - first_bleed - dac_n, first_diode_saturation,
            first_diode_ideality, first_floor, first_clamp_specific, first_clamp_threshold, first_clamp_slope,
            first_conductance, first_diode_ideality * vt * ln(rest_an / first_diode_saturation), vt);

        // Filter each S1 node with its diode resistance at rest
        // The pole uses the resistance at the operating point, so that a node
        // whose diode is cut off still settles within a few tens of ps.
        I(ap, gnd) <+ (V(ap, gnd) - V(vcc, gnd) + diode_ap)
            * rest_ap / (first_diode_ideality * vt) + first_capacitance * ddt(V(ap, gnd));
        I(an, gnd) <+ (V(an, gnd) - V(vcc, gnd) + diode_an)
            * rest_an / (first_diode_ideality * vt) + first_capacitance * ddt(V(an, gnd));

        // Find the S2 diode current at rest
        rest_out = smooth_max(0.5 * second_tail * alpha2 - second_bleed, second_floor, second_floor);

        // Carry the S2 collector currents in its diodes and clamps
        diode_outp = diode_voltage(collector_outp - second_bleed, second_diode_saturation, second_diode_ideality,
            second_floor, second_clamp_specific, second_clamp_threshold, second_clamp_slope,
            second_conductance, second_diode_ideality * vt * ln(rest_out / second_diode_saturation), vt);
        diode_outn = diode_voltage(collector_outn - second_bleed, second_diode_saturation, second_diode_ideality,
            second_floor, second_clamp_specific, second_clamp_threshold, second_clamp_slope,
            second_conductance, second_diode_ideality * vt * ln(rest_out / second_diode_saturation), vt);

        // Drive the outputs through the S2 diode resistance at rest
        I(outp, gnd) <+ (V(outp, gnd) - V(vcc, gnd) + diode_outp)
            * rest_out / (second_diode_ideality * vt) + second_capacitance * ddt(V(outp, gnd));
        I(outn, gnd) <+ (V(outn, gnd) - V(vcc, gnd) + diode_outn)
            * rest_out / (second_diode_ideality * vt) + second_capacitance * ddt(V(outn, gnd));
    end
endmodule
