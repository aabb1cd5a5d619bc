# Design failures

Each note gives what failed, why, and the fix that is now in the design.

## Operating point lost at -20 C
The amplifier's operating point did not converge at -20 C, nor in some mismatch samples. The npn13G2 self-heating node received NaN during gmin stepping, and every later method failed. Node guesses with `.nodeset` helped only in some runs, and a 1 ms pseudo-transient fallback failed at other temperatures. Every HBT unit now runs with self-heating off (selft=0), because a unit dissipates about 55 uW and warms by only about 0.6 K. The benches keep their node guesses. ngspice ignores them in a DC sweep, so the headroom bench steps its overdrive in a transient instead.

## Supply ramp stalled at slow_cold
A straight supply ramp stalled the time step on an S1 unit in one mismatch sample at tt, and at slow_cold at the ramp's end corner. The whole-circuit benches now ramp every supply, the reference current and the input common mode over 2 us along a raised cosine.

## Noise of a trimmed part doubled at the ends of the trim
At code 0 the input noise at 100 kHz was 2.75 nV/rtHz at 27 C against 1.45 at mid-code. Noise of the tail reference diode reached both tails as common current, and the unequal diode currents of a trimmed part turned it into a differential signal. The fix filters the tails' gate (vbnf) as well as the bleed and DAC gate (vbpf), moves the bleeds onto vbpf, and enlarges the reference diode for lower flicker noise. Each filter is a 4 Mohm rhigh resistor with 19 pF of MIM capacitance, because the resistor's own noise at the filtered node falls as 1 / (sqrt(R) C).

## Calibration ran before the bias filters settled
With the filters in place, the first calibration from a supply ramp ended at code 1 with 11 mV of output offset. The filter capacitors start at vcc and at ground, and their time constant is about 76 us. The fix adds bypass switches across both filter resistors, closed while the shunt is closed, raises the vbp reference branch to 200 uA so that it slews the filter quickly, and lets cal_ctrl wait eight cycles with the shunt closed before the first search. Calibration now takes 27 cycles.

## Overload clamps too weak
With 2 um clamps the largest VCE under a 100 mV overdrive was 1.55 V at tt, because a clamp sank only about 50 uA of the 0.5 mA bleed. The clamps are now 40 um wide against a 200 um reference, which holds VCE at 1.31 V (tt) and 1.38 V (slow_cold). Each clamp leaks about 0.5 uA at rest.

## Shunt too close to its budget
The first shunt (W/L 3200) measured 5.9 ohm at tt through the calibrate bench. It is now W/L 9600, 2.2 ohm at slow_cold, after the offset work below doubled it once more.

## done pulsed after a restart
Masking done with the capture flop alone still let it rise for one cycle, because the capture flop clears one edge before the controller clears done_reg. done is now also masked by the synchroniser output.

## First start missed from the unknown state
An edge detector on the synchroniser output missed the first start after power-up, because its second flop was still unknown. The controller now stays cleared while the synchroniser output is high, which takes exactly two edges.

## Comparator offset from its latch
A NAND SR latch on the StrongARM outputs loaded them unequally and gave 8.4 mV of offset without mismatch. Identical inverters now buffer both outputs into a NOR latch. A full-strength clocked tail left the input pair with almost no gain before regeneration, so latch mismatch reached the input. A current-starved tail and L = 1 um latch devices gave 1.18 mV sigma over 10 seeds.

## HBT table read half of rbb'
Re(h11) above the beta corner read about 64 ohm against 124 ohm of base and emitter resistance, because the base-collector capacitance shunts part of the base resistance. The table now takes rbb' and re from each resistor's thermal noise referred to the base.

## Offset after calibration above 0.5 mV in one seed
One of the 10 mismatch seeds at tt (seed 9) ends its first calibration at 0.53 mV, and 0.22 mV after its restart. Its two searches end three codes apart although the comparator's offset is the same in both, because the comparator's trip point differs by about a code between the straight and the swapped search. The average of the two codes then misses the best code by more than the intended one LSB. Three attempts did not move seed 9: a shunt twice as wide, which halved the residual sensor EMF; DAC units of four times the area, which were taken out again because their longer channel moved the gain; and a bypass switch three times as wide, so that vbpf settles before the first search. The row stays open with its best figure.
