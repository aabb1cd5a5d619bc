# Design failures

Each note gives what failed, why, and the fix that is now in the design.

## Operating point lost at -20 C
The amplifier's operating point did not converge at -20 C, nor in some mismatch samples. The npn13G2 self-heating node received NaN during gmin stepping, and every later method failed. Node guesses with `.nodeset` helped only in some runs, and a 1 ms pseudo-transient fallback failed at other temperatures. Every HBT unit now runs with self-heating off (selft=0), because a unit dissipates about 55 uW and warms by only about 0.6 K. The benches keep their node guesses. ngspice ignores them in a DC sweep, so the headroom bench steps its overdrive in a transient instead.

With self-heating on, the schematic at tt and 27 C gives a gain of 4.0073 V/V against 4.0009 and an input noise of 1.494 nV/rtHz against 1.473 (one scratch run of the ac and noise benches' circuit with selft=1, source resistors noiseless). The operating point converged there.

## Self-heating back on in the extraction
signoff writes each extracted npn13G2 with nx alone, so the schematic's selft=0 was lost and self-heating came back. The 28 dummy units at the array edges carry no current, and with self-heating on they stopped the whole preamplifier's operating point at slow_cold and -20 C. With the dummies removed, or with selft=0 on the dummies alone, it converged. `make extract` now takes signoff's extraction and restores selft=0 on every unit, and both configurations simulate that file through their `extracted` key, which signoff matches against the schematic again. The dummies themselves are dropped from that file, as the note Static operating point without the leakage option explains.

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

## Dummy saturated hot
The first shift of the return-mirror inputs, an NMOS follower's VGS against the mirror PMOS's VSG, moved with process and temperature because the two thresholds are unlike. At slow_cold and 105 C the sense bases sat 0.76 V below vcc and the dummy saturated, took signal current from ap and an and pulled the gain to 3.877 V/V. A wide PMOS diode of the mirror input's own length now makes the shift, so the thresholds cancel. The drop is 0.18 to 0.30 V and the dummy's VCE at least 0.41 V at every corner from -20 to 105 C.

## Sense transistors above 1.6 V at power-up
With the new shift the sense VCE still reached 1.67 V at slow_cold during the supply ramp and when the filter bypass closed. The 0.42 uA shift current could not slew the mirror gates, so the mirror input went off and the sense base fell. A 1 pF capacitor from each mirror gate to ground cured the ramp but made the bypass step worse, because it slowed the gate further. The fix holds each sense base to vcc with a 2 pF accumulation capacitor, raises the shift current to 1.1 uA and moves the shift devices to L = 1 um. In the scratch bypass-step run the sense VCE peaks at 1.03 V at slow_cold.

## Straight and swapped searches apart
The comparator's kickback reached the amplifier's outputs through the 4.8 kohm swap switches and shifted the output by up to 1.1 mV whenever the comparator was clocked, so the two searches tripped about 2.6 mV of output apart. A continuous NMOS preamplifier with 20 kohm loads now sits inside the comparator, behind the swap, and takes the latch's charge. Clocking the comparator now moves the amplifier's output by about 0.2 uV. The offset over 10 seeds was 0.21 mV worst at tt and 0.26 mV at fast_hot on the schematic.

## Mismatch samples stalled in the supply ramp
After the repairs every mismatch sample of the calibration stopped at 1.77 us with a time step too small on an S1 unit. The whole-circuit benches now integrate with Gear at reltol=1e-4, which runs every sample through. On the extracted core the trapezoidal method still stalls sample 2 at tt at the end of the ramp, and Gear at its default tolerance stalls sample 7, although it is 1.7 times faster and gives the same offsets to 0.1 uV. A calibration run therefore takes about 5 minutes on a loaded core.

## Calibration runs too long for CI
The 33 runs of the calibrate bench spent 182 of CI's 322 CPU-minutes, up to 323 s a run. Each run simulated 11.1 us with a restart under sensor EMF, and clocked the controller to the end, so the clock edges set the time step long after the code had settled. ngspice also lowers the truncation tolerance trtol from 7 to 1 whenever XSPICE devices are present. The calibrate bench now runs one calibration of 6.6 us without EMF, and the restart and the EMF move to the restart bench, which runs once a corner. The clock of each whole-circuit deck stops three cycles after its last done. Each of these decks stops 0.2 us after the supply ramp and resumes at trtol=7, which `set xtrtol=7` gives the XSPICE devices, because the ramp itself stalls at 7 in some mismatch samples. A seed's calibration now takes about 2 CPU-minutes. At tt without mismatch it gives the same 27 cycles, 0.139 mV offset and 3.982 V/V gain as the longer run did in the crossings record.

## Operating point of one mismatch sample at fast_hot and -20 C
The noise_trim bench found no static operating point for mismatch sample 5 at fast_hot and -20 C, in gmin stepping, source stepping or the transient fallback. Four attempts finished that run, each with another operating point (Gear in the transient fallback, gmin of 1e-10, 0.1 Tohm to ground on every node, more DC iterations), so none was trusted. The cause was the 1 Tohm leakage option itself, together with the grounded edge dummies, and the repairs in the next two notes removed it. Every one of the 90 calibrated-noise runs now converges by plain Newton or gmin stepping, sample 5 at fast_hot and -20 C included.

## Operating point lost at sf and -20 C
At sf and -20 C the static operating point found no solution in gmin or source stepping. Nodes held only by sub-threshold currents near 1e-20 A, such as the comparator's idle tail, left the matrix nearly singular. The first fix gave every node 1 Tohm to ground, which biased the figures (next note). The static benches now give ngspice a starting point instead. Every named net of the preamplifier gets a `.nodeset` at its value at tt and 27 C, written relative to the supply where the net hangs from it, and each level shifter gets the state that its held input sets. The comparator and level shifter benches guess their idle bias and latch states in the same way. With these, the sf and fs operating points at -20, 27 and 105 C converge by plain Newton.

## Bias filters offset by the leakage option
With 1 Tohm from every node to ground, the 97 single-finger gates on vbpf in the extraction each drew current through their own internal gate node, 206 pA in all through the 4 Mohm filter. vbp - vbpf read 1.02 mV on the extracted core and 0.16 mV on the schematic, which unbalanced the bleeds against the tails. The extracted core read 4.0485 V/V at tt and 27 C and a drift of 1.10%, where its true figures are 3.9922 V/V and 0.448%. The option is gone from every deck. Because the filters carry no current at DC, each static bench now prints the larger drop across them, and the rows settled_* hold it at most 100 uV. It reads under 1 uV at -20 and 27 C and 10 to 16 uV at 105 C, where junction leakage into vbpf flows through the filter.

## Static operating point without the leakage option
Without the option, ngspice's own search failed in many mismatch samples. Plain Newton never converged on the extracted core, even from the exact solution, because the 28 edge dummies with every terminal on gnd have internal nodes held by gmin alone. Gmin stepping and source stepping then failed in 4 of 10 samples at tt and -20 C and 6 of 10 at slow_cold and -20 C, where the level shifters' latches hang on sub-threshold currents. ngspice then fell back to a transient operating point of 10 us, which left the 76 us bias filters up to 0.86 V from their settled value and printed a noise of 1347 nV/rtHz. Three changes repaired it. `make extract` drops the dummies from the simulated extraction, since a device whose four terminals sit on one net adds no current or charge to any net. This reorders the mismatch draws, so each seed is a different part from the previous revision's. The static benches start from the node guesses of the note above, with every bias net that hangs from the supply written relative to it, because values fixed to ground missed by 0.26 V at 3.15 V. And the noise benches change the trim by its parameter and a reset, so that the level shifters' guesses follow the code. Every static run in CI now converges by plain Newton at -20 and 27 C and by gmin stepping at 105 C. Started from the guesses, Newton stopped early at the default reltol of 1e-3, with the gain at fast_hot and -20 C 0.7% low (3.978 against 4.007 V/V), so the static benches and the core fixture run at reltol=1e-5. In one scratch run at slow_cold, -20 C and mismatch sample 4, the operating point agreed with the end of a 5 ms power-up transient without node guesses to better than 0.01 uV on every net of the amplifier and the bias, the output offset included. Only two nets of the idle comparator differed: its tail, which creeps up on sub-threshold current and was still 46 mV short, and its output latch, which the ramp had set the other way. Neither reaches the amplifier.

## Gain spread over mismatch
The gain after calibration spread with 1.1% sigma. Turning mismatch on for one group at a time at tt and mid-code gave a sigma of 1.13% from the bias block, 0.38% from the tails, 0.20% from the bleeds and 0.05% from the DAC. Within the bias block the bleed reference NMOS (0.61%) and PMOS (0.35%) dominate, because their ratio to the tails and bleeds sets both stages' diode currents. The reference grew from four to twelve units, which lowered the bias share to 0.85%.

## Noise at the ends of the trim
The row noise_code_ends holds the trim at code 0 or 63, where the S1 diode currents differ by about 60%. Three attempts lowered the noise there: filtering the tail and bleed gates (earlier), the new mirror-input shift that keeps the dummy out of saturation (3.79 to 2.10 nV/rtHz at slow_cold and 105 C), and the smaller trim unit. It is still 2.09 nV/rtHz at slow_cold and 105 C and 2.22 at fast_hot and 105 C on the extracted core. A noise breakdown at code 0 shows the filter resistors of vbnf and vbpf and the S1 tail, whose common noise the unbalanced diode currents turn differential. A part calibrated to a code near the ends would need an offset beyond 4.5 sigma, and the row noise_calibrated judges the noise at each sample's own code. The redrawn core of the later notes, with S1 at 20 and S2 at 16 units a side and bleeds at L = 3 um, brought it to 1.73 nV/rtHz with its wiring counted, and the row is met (attempt 4 in `doc/attempts/`).

## Model gain high without the clamps
The first model left out the overload clamps and read 0.79% above the transistors at tt. The clamps conduct about 35 uS in weak inversion at rest, against 15.5 mS and 7.8 mS at the two diode nodes, and that conductance lowers the transistors' gain. Each clamp is now a weak-to-strong inversion law fitted from a sweep of the netlist's own clamp devices, and the bleeds' and collectors' output conductance is added at the operating point. The error at tt fell to 0.21% with the clamps and to 0.11% with the conductance.

## Model output crept after overload
A first version filtered each stage node through its moving diode resistance. A node whose diode had been cut off then recovered over microseconds, which capped the output at 0.64 Vpp instead of 0.78 Vpp, and one version stalled ngspice. The poles now use the diode resistance at the operating point.

## Gain drift of the resized core
The core resized for noise (S1 at 20 and S2 at 16 units a side) drifted by 0.64% from -20 to 105 C at tt on the schematic, above the 0.5% stretch limit, where the 16-unit core had drifted by 0.45%. A scratch deck that split the gain into the input divider and the two stages put 0.33% of it in the first stage, 0.20% in the second and 0.11% in the divider, whose share rose with the larger S1 current. Each bleed sits at VSD = VD, which falls by 0.17 V over the range, while its reference is a diode at about 1.07 V, so the bleeds' output conductance lowered the bleed-to-tail ratio and the gain as the part warmed. Every bleed, DAC unit and the bleed reference now have L = 3 um at the same W/L, which gives 0.28% on the schematic with both stages' shares cut to about a third. The longer bleeds also lowered the input noise at the ends of the trim from 1.85 to 1.71 nV/rtHz at fast_hot and 105 C. The reference is drawn 0.2% narrower so that the gain at tt and 27 C stays near 3.99 V/V.

## Calibration runs slowed by the extracted fingers
On the resized core one calibration run at tt took 271 s of CPU on the extracted netlist and 98 s on the schematic, which would have put CI far above its 200 CPU-minutes. Magic writes every finger of a MOS device as its own PSP instance, and the resized core has 452 of them against 26 devices on the schematic. `make extract` now merges the parallel fingers of each device into one device with their total width, finger count and diffusion, as Magic's own merge option does, and the run takes 98 s. On the ac and noise benches at slow_cold and fast_hot the merge moved the gain by under 0.01% and the noise by up to 0.45% upwards. Mismatch now draws once a device, with the sigma of its whole area, as on the schematic, where before each finger drew its own.

## Load nets of the first redraw
The first redraw of the resized core joined each diode group to its net through 0.55 um Metal4 crossover tracks and sent ap and an out to the edge trunk and back into the S2 array. The review of the redraw (Design review, R42 to R45) measured about 5.9 ohm in series with each diode group, which raised the core's gain to 4.82 V/V, and 47 to 55 ohm in series with S2's input, which raised the worst noise to 1.77 nV/rtHz. The extracted netlist then carried only the input and emitter wiring, so no bench saw either. Each diode row now lies between two transistor rows that face it and joins its collector track directly, the ap and an spines of the three arrays are joined by Metal5 and TopMetal1 bars, and `make extract` adds the load nets' wiring to the netlist as well. The gain is 3.987 to 4.005 V/V and the worst noise 1.609 nV/rtHz with all of it counted.

## Device stress from fast edges
Read at the simulator's own time points, the power bench found 3.95 V across sg13_hv devices at fast_hot, where their rating is 3.3 V. Each level_up left the latch node that its pull-down had released floating until the other side had fallen. The pull-down's channel charge, and then the other side's 3.4 V fall through the load PMOS's gate, drove that node 0.5 V below ground, so the load and the next inverter's PMOS saw 3.95 V. The comparator took its clock straight from a level_up whose drivers are sized for 5 pF, and its sub-nanosecond reset edge lifted the latch pair's drains and tail by 3 V under 20 um2 gates, which pulled the preamplifier nodes up to 5.27 V through their 20 kohm loads. The output that reset second pushed the other one to 3.89 V through the latch gates, the stacked PMOS nodes of the NOR latch floated up to 3.65 V, and q fell to -0.23 V. The power bench had linearised its record to 10 ns and read none of this.

Each level_up now holds both latch nodes low with a cross-coupled NMOS as well as high with its PMOS, slows the controller's edges to about 1 ns in a 1.2 V input buffer, and has 14 fF on each latch node. The comparator shapes its own clock to edges of 3 to 7 ns, ties its outputs and its latch pair's drains together while they reset, and holds its decision in two inverters with 0.15 pF on each output. Its latch pair is 10 um2, with 0.2 pF on each preamplifier node. The preamplifier now runs at 40 uA with a 120 um2 pair, because its gain was only 3.1 at fast_hot and the smaller latch pair had raised the offset to 1.94 mV sigma there. The cost is time. The comparator decides in about 10.5 ns instead of 4, and the level_up delay into the shunt is about 9 to 11 ns instead of 7.

## VCE steps missed on the wiring nodes
The headroom bench judged its overdrive steps from a record that saved the amplifier's named nets at full resolution and every other node each 100 ns. Once `make extract` split the S1 collectors and emitters onto wiring nodes, the step record no longer held the terminals of any S1 unit, and the stress check skipped them without a word, so the edges of the 100 mV steps were judged only at 100 ns points. With every node kept at the simulator's own time points, the largest VCE at tt rose from 1.216 V to 1.268 V, on the S1 units at the edge of the first step. It stays well below the 1.6 V limit.

## Comparator path slowed by the stress fix
The stress fix slowed the comparator's clock edges to 3 to 7 ns, slowed the level_up's input, and left q to rise through the 0.5 um hold PMOS of the new output latch into 0.15 pF. The path from the clock's logic edge to the comparator's result at the controller grew from 9.65 ns to 24.21 ns at ss, 3.15 V and 105 C, against the 25 ns that the controller's constraints allow, and no row held it. Each latch output now has a PMOS that drives it up as the opposite StrongARM output falls, which brought the path to 21.06 ns, and the own row comparator_chain holds it at most 25 ns at every corner and temperature.

## Bleed fault hidden by the loaded copy
Once the benches simulated the schematic blocks from their loaded copies in `build/loaded`, the bleed-reference fault still patched `ip/bias.spice` but rebuilt only the extraction, so its runs simulated the unpatched loaded copy. The gain stayed at 4.0 V/V, and the sign-off reported that neither the gain row nor the model's gain row went from pass to fail. Both fault entries now rebuild the loaded copies before they run.
