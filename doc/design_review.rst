Design review
=============

The plan was reviewed before design began, and a second review of the plan raised three more cases. This table keeps each finding that held, the fix in the design, and the test or run that now covers it in this project. Figures named here come from ``signoff run signoff/preamp.toml`` at the corners it lists, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A trim range sized for a small amplifier offset clips the first search, because each npn13G2 unit carries a 10% area sigma (0.054 VT of offset, 1.2 to 1.8 mV).
     - high
     - 6-bit DAC of 5.5 uA units, range about +-0.35 VT. The comparator is held below 2 mV sigma (1.18 mV over 10 seeds).
     - Row ``offset`` over 10 seeds in the ``calibrate`` bench, which prints ``offset_pre_mv`` beside ``offset_post_mv``. Row ``comparator_offset``.
   * - R2
     - A start pulse that both clears and triggers the controller misses short pulses, stalls on long ones and counts cycles from its release.
     - high
     - ``start`` only sets an edge-capture flop, which a two-flop synchroniser passes to a synchronous clear. The count runs from the rising edge.
     - ``calibrate`` bench with a start spanning three clock edges, and ``restart`` bench with a 20 ns restart after done. Row ``logic_bench`` covers pulses from 1 ns to 5 us, a start during calibration and a restart after done. Row ``logic_reset``.
   * - R3
     - An input above about 25 mV cuts off a diode load, and its bleed lifts the node to vcc, which puts VCE above 1.6 V at slow_cold.
     - medium
     - PMOS clamps on ap, an, outp and outn from ``vclamp``, 40 um wide.
     - Row ``vce`` from the ``headroom`` bench, which steps 100 mV and 300 mV of both signs and prints ``vce_max_v``.
   * - R4
     - A plain PMOS diode at the mirror input holds the sense bases about 0.8 V below vcc, so the dummy saturates and draws several times the base current it senses.
     - medium
     - Shifted-diode mirror input with an NMOS follower. The sense bases sit about 0.31 V below vcc at tt.
     - ``headroom`` prints ``vce_min_dummy_v`` (row ``dummy_vce``) and ``vce_min_sense_v``. Row ``comp_loop``. The ``return_mirror`` bench shows the base current that ap loses with and without the mirrors.
   * - R5
     - The gain budget left out the trim's imbalance of the first-stage diode currents and the bleeds' reference to emitter current.
     - medium
     - Bleeds and DAC units use L = 1.5 um. Both terms enter the budget.
     - Row ``gain`` at mid-code. The ``calibrate`` bench prints ``gain_cal`` on every seed.
   * - R6
     - Bias noise turns into a differential current in a trimmed part, so noise rises at the ends of the trim.
     - medium
     - The DAC, the bleeds and the tails take RC-filtered gates (vbpf to vcc, vbnf to ground), with bypass switches that close only while the shunt is closed.
     - Row ``noise`` at -20, 27 and 105 C. The ``noise`` bench prints the figure at codes 0 and 63 (row ``noise_code_ends``).
   * - R7
     - The model's stage equation has no value beyond about 1.1 n VT of input.
     - medium
     - The model is written in currents. Each diode carries a smooth maximum of Ic - Ibleed and a floor, and the overload clamps are modelled, so it clips near 0.78 Vpp as the transistors do.
     - Row ``model_gain`` at every corner. The ``model`` bench also prints the output at 100 mV of differential DC input beside the transistors' (389.0 against 391.0 mV at tt). ``make linearity`` sweeps the model past overload.
   * - R8
     - At 3.45 V the shifters, the comparator's clocked devices and the latch see a full-rail VGS.
     - low
     - Every sg13_hv device at the full rail has L of at least 0.6 um (NMOS) or 0.5 um (PMOS).
     - Own row ``mos_stress`` holds the largest VGS, VDS or VGD of every sg13_hv device at the simulator's own time points from the supply ramp through a calibration at most 3.6 V at every corner. It reads 3.498 V at fast_hot, 0.05 V above the rail, in the CI run of this revision (R29).
   * - R9
     - Bridges at a fixed 1.2 V would hide a slow level shifter at slow_cold.
     - low
     - Every d_cosim bridge level and threshold comes from ``{vlogic}``.
     - ``calibrate``, ``restart`` and ``chain`` at slow_cold, with ``vlogic`` at 1.08 V.
   * - C1
     - The filtered DAC bias starts at vcc. A start soon after power-up searches before it settles, and the trim is wrong once it does.
     - high
     - Bypass switches settle both filters while the shunt is closed, and the controller waits eight cycles before the first search. The earliest start is 1 us after the supply and the reference current are valid.
     - ``calibrate``, ``restart``, ``chain`` and ``power`` start from a supply ramp, with start 1.02 us after the supply is valid.
   * - C2
     - A weak or open shunt trims the sensor's signal in as offset, and no bench applied a signal during calibration.
     - high
     - Shunt of W/L 9600, 2.2 ohm at slow_cold.
     - Row ``shunt_on_resistance``. ``restart`` applies +2.5 mV during the first calibration and -2.5 mV during the restart, and removes it before each offset reading (row ``offset_with_emf``).
   * - C3
     - done stays high for a few cycles after a new start, before the controller has cleared it.
     - medium
     - done is masked from start's rising edge by the capture flop and then by the synchroniser output.
     - ``tests/logic`` checks a restart after done, restarts one to three cycles before done and a first start with done at 1. Row ``done_after_restart`` in ``restart``.

Review of the first-cut circuit
-------------------------------

The first-cut circuit was reviewed from its netlists and from simulations of its benches at the three corners, at -20, 27 and 105 C, and at sf and fs. Each finding below was measured on that circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R10
     - The mirror-input shift, an NMOS follower's VGS against the PMOS VSG, does not track. The sense bases sat 0.09 V below vcc at fast_hot and -20 C and 0.76 V below at slow_cold and 105 C, where the dummy saturated (VCE 0.019 V) and the gain fell to 3.877 V/V.
     - high
     - A wide PMOS diode of the mirror input's own length (XMS1, XMS2) shifts each mirror gate, so the two thresholds cancel and the drop rises with temperature while VD falls. The drop is now 0.18 to 0.30 V and the dummy's VCE 0.41 V or more.
     - Rows ``dummy_vce`` (at least 0.3 V) and ``mirror_vsd`` (at least 0.1 V) from ``headroom`` at -20, 27 and 105 C at every corner. The same operating point at sf and fs is in the crossings record.
   * - R11
     - The straight and swapped searches tripped about 2.6 mV of output apart, because the comparator's kickback reached the amplifier's outputs through the 4.8 kohm swap switches. The rounded average of two truncating searches also leaves up to 1 LSB with a bias of a quarter LSB.
     - high
     - A resistively loaded preamplifier inside the comparator takes the latch's kickback. A half-size trim unit moves to an during the second search only, and a fixed half unit keeps the trim symmetric. The unit shrinks to 4.75 uA, so the range covers 4.5 sigma of the measured offset plus a quarter of the comparator's 4-sigma offset.
     - Row ``offset`` over 10 seeds at every corner. The ``calibrate`` bench prints both trip points of each search, the final codes and ``residual_lsb`` for every seed. ``tests/test_calibration.py`` checks that post script.
   * - R12
     - The gain after calibration spread from 3.918 to 4.081 V/V over the 10 seeds at tt, and no row judged it.
     - medium
     - Mismatch turned on one group at a time showed the bias reference (1.1%), the HBTs through the trim (1.5%) and the tails (0.4%). The bleed reference grew from four to twelve units, which cut the bias share to 0.85%.
     - Row ``gain_calibrated`` over 10 seeds at every corner.
   * - R13
     - The noise row was judged at code 32 without mismatch, while parts trimmed far from mid-code had more noise. The increase came from the saturated dummy of R10.
     - medium
     - R10's repair removes the cause.
     - Row ``noise_calibrated``, from the ``noise_trim`` bench that searches the trim of each seed as the controller does and runs .noise there, at -20, 27 and 105 C at every corner.
   * - R14
     - During the supply ramp the sense transistors reached a VCE of 1.80 V, and the vce row read only the settled state and the overdrive steps.
     - low
     - Each sense base is held to vcc by a 2 pF accumulation capacitor (XMH1, XMH2) while the shift current slews the mirror gates.
     - Row ``vce_power_up`` from the stress check on the ``power`` bench, which reads every node from the supply ramp through the first calibration at every corner.
   * - R15
     - The comparator bench fed the comparator through 50 ohm instead of the swap cell, and the level shifter row drove 5 pF instead of the shunt's gate.
     - low
     - The benches now use the real cells.
     - ``comparator`` drives through the swap cell. Row ``level_up_delay`` drives the shunt switch and the filter bypasses.
   * - R16
     - The static operating point did not converge at sf and -20 C.
     - medium
     - Nodes held only by sub-threshold current at -20 C (the comparator's idle tail among them) left the solver without a solution. The first fix, 1 Tohm from every node to ground, biased the figures and was replaced under R25 by node guesses for every named net. The sf and fs operating points now converge by plain Newton.
     - The sf and fs runs of the crossings record.
   * - R17
     - Every HBT runs with self-heating off, and no figure showed what that leaves out. The README's supply rejection was not the run's.
     - low
     - With self-heating on at tt the gain is 0.16% higher and the input noise 1.4% higher. The README now takes its figures from the final run.
     - The one-off run recorded in the design-failure notes.

Review of the changed plan
--------------------------

The repairs of R10, R11 and R14 changed the sense path, the comparator and the trim. The changed plan was reviewed by working concrete cases through it at the worst corners, with scratch simulations of the operating points, the supply ramp, a step of the filter bypass and the comparator's clocking. The shifted diode is a local loop of two nodes whose quality factor stays below 0.71, because the mirror input's transconductance is at most twice the shift diode's, and the impedance at the mirror gate showed no peaking at tt, ss and ff from -20 to 105 C. The half-unit signs were traced through the level shifter, the DAC, the swap, the comparator and the controller, and agree with a model of the two searches (mean residual 0.001 LSB, 0.32 LSB rms and 0.75 LSB worst over 200,000 draws).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R18
     - The 0.42 uA shift current had to slew 160 um2 of shift-diode gate, so a bias step when the filter bypass closes, or the supply ramp, took the sense VCE to 1.67 V at slow_cold for about 0.16 us.
     - high
     - The shift current rose to 1.1 uA, the shift devices moved to L = 1 um with a quarter of the gate area, and the sense-base hold capacitors of R14 were added. The largest VCE from power-up through the first calibration is now 1.07 V at slow_cold.
     - Row ``vce_power_up``. The ``power`` bench closes the bypass at its first start, which is the bias step of this case.
   * - R19
     - The operating point at sf and -20 C was still not converged, so the shift's headroom there was unknown.
     - medium
     - See R16. At sf and -20 C the drop is 0.19 V and the dummy's VCE 0.63 V.
     - The sf and fs runs of the crossings record.
   * - R20
     - The comparator's preamplifier has a gain of 3.1 to 4.9 rather than 6, so the latch offset is divided less than planned.
     - low
     - The comparator's offset is measured with the preamplifier, over seeds, at every corner, and the trim range is sized from the measured figures.
     - Row ``comparator_offset`` over 10 seeds at every corner.
   * - R21
     - The LSB at 105 C is about 0.35 mV, 13% above the plan's 0.31 mV, so a residual of 0.75 LSB leaves little of the 0.5 mV budget.
     - low
     - None beyond the half unit. The residual is measured per seed.
     - Row ``offset`` over 10 seeds at every corner, with ``residual_lsb`` printed for each.
   * - R22
     - The mirror input XMI1 sits only about 30 mV above its saturation voltage at fast_hot and -20 C.
     - low
     - None. Its VSD is 0.18 V against a saturation voltage of 0.15 V, and the returned current is within 15% of the base current it covers, which moves the gain by less than 0.05%.
     - Row ``mirror_vsd`` at every corner and temperature.

Findings from the model, logic and datasheet runs
--------------------------------------------------

The two cases below came up in the runs made while the model, the controller's flow and the datasheet were built. No separate review was held for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R23
     - During the comparator's decisions at fast_hot, the stress check of the ``power`` bench reads 3.64 V VDS and 3.47 V VGS on the comparator's output latch, above the 3.45 V rail and the kit's 3.3 V rating. The headroom bench, which reads static points and overdrive steps, shows only 3.45 V.
     - low
     - Restated by R29, which read the same run at the simulator's own time points and found 3.95 V. The comparator's clocking and output latch are redesigned there, and the largest voltage on any sg13_hv device is now 3.498 V at fast_hot, 0.05 V above the rail and within the design's own limit of 3.6 V. The excess lasts for a few nanoseconds at the edges of the decisions, and the devices have L of at least 0.5 um.
     - Own row ``mos_stress`` from the ``power`` bench's stress check at every corner.
   * - R24
     - OpenSTA infers no clock-gating check on the AND gate that makes ``cmp_clk`` from the inverted clock and its enable, so a late enable would pass the flow and cut a comparator clock pulse short.
     - low
     - None in this revision. In the routed block the enable changes about 0.5 ns after the gate's clock input has fallen and 49.5 ns before it rises again. It is listed as a known limit in the datasheet.
     - Row ``logic_bench`` clocks its behavioural comparator on the rising edges of ``cmp_clk``, so a missing pulse changes the code there, in RTL only. No timing check covers the gate.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landing with the drawn gain core, the model, the controller's flow and the datasheet was reviewed from its netlists, its extraction, its layout script and simulations of short decks at the three corners and at -20, 27 and 105 C. R25 was repaired with the benches that run without leakage options, R26 and R27 with the redrawn core, and R28 to R34 in the revision that followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R25
     - ``.option rshunt=1e12`` in the static, core, comparator and level shifter decks put 1 Tohm on every node, the MOS subcircuits' internal gate nodes included. The 97 single-finger gates on vbpf in the extraction drew 206 pA through the 4 Mohm filter, so vbp - vbpf was 1.02 mV (0.16 mV on the schematic) and the bleeds were unbalanced. On the extracted core at tt the gain read 4.0485 V/V with the option and 3.9922 without, and the drift 1.10% with it and 0.448% without. The README and datasheet blamed gate current, which is zero in these PSP models. The one calibrated-noise run without an operating point (fast_hot, -20 C, seed 5) converges without the option.
     - high
     - The option is removed from every deck, and no other global option that changes the circuit is set. The static benches start from node guesses for every named net, with the level shifters in the state of their held inputs, the comparator and level shifter benches from guesses of their idle state, and ``make extract`` drops the edge dummies whose terminals all sit on gnd. One scratch run at slow_cold, -20 C and seed 4 agrees with the end of a 5 ms power-up transient to 0.01 uV on every amplifier net.
     - The ``bias_point`` bench prints vbp - vbpf and vbn - vbnf at every corner and temperature. Rows ``settled_bias_point``, ``settled_ac``, ``settled_noise``, ``settled_noise_calibrated``, ``settled_psrr``, ``settled_drift``, ``settled_loop`` and, for the drawn core, ``settled_core`` hold the drop across the filters at most 100 uV at every operating point that a figure uses. Row ``gain_drift`` on the extracted core. Row ``noise_calibrated`` over all 90 runs.
   * - R26
     - The extraction holds capacitance only, so the input wiring from ``inp`` and ``inn`` to the S1 bases is not simulated. The drawn path of 0.8 um tracks on Metal2 to Metal4 and four-via stacks is about 12 ohm a side, 7 ohm of it metal. With 12 ohm a side at slow_cold, 105 C and code 32 the input noise is 2.021 nV/rtHz, above the 2.0 limit.
     - high
     - The core is redrawn with the ``inp`` and ``inn`` pins on Metal5 at its boundary, a 4 um Metal5 feed under TopMetal1 with TopVia1 arrays, a stacked 4 um input spine and 2 um base tracks. ``tools/core_wiring.py`` computes from the GDS the resistance from each pin to its 20 S1 bases with equal current into every base, 1.056 ohm a side, and the resistance between the two sides' emitter groups of S1 and S2, 0.127 and 0.159 ohm. ``make extract`` writes them into the extracted netlist as noisy resistors that rise by 3500 ppm/K, so every bench of the extracted core carries them.
     - Rows ``input_wiring_inp`` and ``input_wiring_inn``, at most 2 ohm, in ``signoff/gain_core.toml``. Rows ``noise``, ``noise_calibrated``, ``noise_margin`` and ``noise_calibrated_margin`` on the netlist with the resistors.
   * - R27
     - The diode loads D1 and D2 are split by rows only, with D1 on both edge rows and no dummy rows, and Q7 and Q8, and D3 and D4, sit side by side with centroids 13.4 um apart. Every left net is routed before every right one, so ``outp`` carries 110.6 fF against 90.5 fF on ``outn``, with 13% between ``dcp`` and ``dcn`` and 5.7% between ``inp`` and ``inn``.
     - medium
     - Every array (S1 with D1 and D2, S2 with D3 and D4, the dummy with the sense pair) is common-centroid in x and y, with a dummy at each row end and a dummy row above and below, and every row holds both sides. The p side of the core is drawn as the mirror image of the n side, and the two tracks of a pair swap places at the centre line inside each row, so no net is routed before its partner.
     - Row ``pair_capacitance``, at most 5%, in ``signoff/gain_core.toml``. ``make extract`` prints the extracted capacitance of every pair.
   * - R28
     - The own rule script's tests still pass with Metal4 removed from its layer list, or with the 0.6 um spacing of Metal2 to Metal5 halved.
     - low
     - Each of the eleven spacing rules that the script measures (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) gets a case with a wide line beside a neighbour at its space and 10 nm closer. The test types the kit's layer numbers and rule values itself, apart from the script. Removing Metal4 from the script's list fails 5 cases, and halving the 0.6 um spacing of Metal2 to Metal5 fails 4, both tried on a copy.
     - ``tests/test_layout_rules.py``, cases ``test_every_rule_at_its_space`` and ``test_every_rule_is_printed``.
   * - R29
     - The power bench reads its stress from waveforms linearised to 10 ns, which under-reads fast edges. At the simulator's own time points at fast_hot and 105 C the comparator's preamplifier nodes reach 5.24 V and its outputs 3.89 V, the SR latch PMOS sees 3.60 V of VDS, and q falls to -0.23 V, because the clock edge bootstraps the clocked nodes above the rail.
     - medium
     - The power and headroom benches write every node at the simulator's own time points, and the stress check reads the binary record. Each level shifter holds both latch nodes low with a cross-coupled NMOS as well as high with its PMOS, and slows the controller's edges in a 1.2 V input buffer. The comparator shapes its own clock edges to 3 to 7 ns, equalises its outputs and its latch pair's drains while they reset, has a smaller latch pair with 0.2 pF on each preamplifier node, and holds its decision in two inverters that NMOS switches set and reset. In the clean-clone CI run of this revision the largest voltage across any sg13_hv device is 3.498 V at fast_hot, on a hold PMOS of the comparator's output latch, against 3.947 V before.
     - Own row ``mos_stress``, at most 3.6 V at every corner, from the ``power`` bench (supply ramp, power-up and a whole calibration). Rows ``comparator_offset``, ``comparator_resolve`` and ``level_up_delay`` on the new circuits.
   * - R30
     - The schematic blocks other than the drawn core are simulated without estimated wire loads, and nothing records it.
     - medium
     - Every block that stays schematic (bias, trim DAC, shunt, swap, comparator, both level shifters and the top level ``preamp``) has a route table in ``ip/wire_loads`` with an estimated length for each of its signal nets, ports included. ``make loads`` writes a copy of each block with a grounded capacitor of 0.1 fF/um of Metal2 on each net, and the benches simulate those copies. The drawn core has no table and is simulated from its extraction. The tool refuses a signal net without a length, a length for a net the block does not have and a block that already carries loads.
     - ``tests/test_wire_loads.py``, which also loads every schematic block with its table. Every bench of ``signoff/preamp.toml`` runs on the loaded blocks. The datasheet lists which blocks carry estimates.
   * - R31
     - The logic's timing exception names the wrong side. The clock gate's enable settles about 0.5 ns after the edge and is not timed, while the capture flop's hold of 1.12 ns is.
     - low
     - ``cal_ctrl`` instantiates the kit's inverter and its integrated clock-gating cell ``sg13g2_lgcp_1`` for the comparator clock, and Icarus builds both from the kit's own Verilog models. OpenSTA times the enable against the cell's clock pin from its Liberty, with 49.07 ns of setup and 50.02 ns of hold at the worst corners in a run of the flow alone. The flow sets ``sta_preset_clear_arcs_enabled`` in every stage and in its final timing, which adds the paths from the synchroniser through the capture flop's clear arc into the synchroniser's first flop and into ``done``, with 1.134 ns of hold at the slow corner and 0.413 ns at the fast corner in the same run. The constraints and the datasheet state what stays untimed, which is the capture flop's path into the synchroniser from ``start`` and the recovery and removal of its clear.
     - Rows ``logic_setup`` and ``logic_hold``, whose paths include the gate's check and the clear arcs. ``logic_flow`` prints the gate's and the clear paths' slacks at each corner, and fails if either has no path. Rows ``logic_bench`` and ``logic_reset`` on the controller with the kit's cell models.
   * - R32
     - The bleed fault's effect on the model is shown only in the documents, and no row judges the model's own gain.
     - medium
     - Own row ``model_gain_value`` holds the model's gain at 100 kHz, with its parameters from the corner's block simulations, to 3.8 to 4.2 V/V at every corner. A second fault entry applies the bleed-reference patch and runs this row. In the clean-clone CI run of this revision the patch raised the model's gain to 4.74 to 4.78 V/V at the three corners, and the transistors' gain to 4.74 to 4.78 V/V at every corner and temperature.
     - Row ``model_gain_value``. Fault ``bleed_reference_short_model``, which must fail it, beside ``bleed_reference_short`` on the transistors' gain.
   * - R33
     - The model's noise printed beside the transistors' is the same number by construction, so the comparison shows nothing.
     - low
     - The model bench no longer simulates or prints the model's noise. The model's white noise stays a parameter copied from the transistors' .noise figure, and the datasheet says so.
     - None, as the figure is gone. The transistors' noise is judged by rows ``noise`` and ``noise_calibrated``.
   * - R34
     - A comparator stuck either way ends the search at code 32 with ``done`` high, so a broken part looks calibrated. The datasheet quotes the hold slack at the fast corner and the test at the slow corner.
     - low
     - ``cal_ctrl`` keeps ``done`` low after a calibration whose two codes sit at opposite rails (0 and 63), until the next start, while the shunt opens and code 32 is applied as before. An offset beyond the trim range drives both searches to the same rail and still ends with ``done``. The flow script names the corner of each slack on the line above its figure, and its tests and the datasheet both give setup at the slow corner and hold at the fast corner.
     - Row ``logic_bench`` with the cases "comparator stuck high" and "comparator stuck low", which expect 27 cycles, code 32, the shunt open and ``done`` low through 20 cycles after the end, beside the cases beyond the trim range, which still expect ``done``. Fault ``logic_rounded_down`` must fail it. ``tests/test_logic_scripts.py`` checks the corner named for each slack.

Review of the gain-8 plan
-------------------------

The plan's sections on the input wiring, the gain-8 variant, the further drawn blocks and the order of work were reviewed against the specification by working concrete cases by hand. The plan was changed for each finding that held. R36 and R38 are built with the redrawn core. The gain-8 variant is not built, and every row of it is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R35
     - S3's noise was counted at half its value. S2 has 1.94 nV/rtHz at its own input, so S3, a copy of it behind a gain of 4, adds 0.49 nV/rtHz. On the 16-unit core with 12 ohm of wiring the gain-8 variant would reach 2.08 nV/rtHz at 105 C.
     - high
     - The plan counts S3 at 0.49 nV/rtHz and builds the gain-8 variant on the redrawn core, about 1.76 nV/rtHz with S3.
     - To come: the noise row of ``preamp8`` at every corner and at -20, 27 and 105 C, wiring counted.
   * - R36
     - The wiring fallback could not restore 1.8 nV/rtHz. The 16-unit core already measures 1.89 without wiring, and 20 units of S1 alone leave S2's 0.97 and the wiring, about 1.9.
     - high
     - S1 is redrawn at 20 and S2 at 16 units a side, the input wiring is 1.056 ohm a side and is counted in the same change, and every bleed, DAC unit and the bleed reference moved to L = 3 um (``doc/failures.md``, Gain drift of the resized core).
     - Rows ``noise_margin`` and ``noise_calibrated_margin``, at most 1.8 nV/rtHz at every corner and temperature and, for the second, every seed's calibrated code, with the wiring's resistors in the netlist.
   * - R37
     - The gain-8 budget let the gain leave its window. The bleed-ratio and beta terms add over three stages, and with the trim's +1.5% and the density term they reach +5.7% (8.46 V/V).
     - medium
     - The plan holds the bleed-to-tail ratio within 0.7% a stage and sets the nominal bleed about 0.2% low a stage, for about +4.5% and -4.4%.
     - To come: the gain row of ``preamp8`` and the gain after calibration over the seeds at every corner.
   * - R38
     - The comparator's share of the trim range was not referred through the amplifier's gain, so the range was 30% wider and the LSB 30% larger than needed.
     - medium
     - The trim unit is 5.25 uA (8.4 um at L = 3 um). Forty seeds at tt, slow_cold and fast_hot, at -20 and 105 C, put the input offset's sigma at 0.054 VT, so 4.5 sigma and the comparator's 0.5 mV at -20 C need 31.2 of the 31.5 units that each half of the range holds.
     - Row ``offset`` over 10 seeds at every corner, with ``offset_pre`` and the residual in units of the LSB printed by the ``calibrate`` bench.
   * - R39
     - The half unit that lowers the residual to 0.75 LSB was said to have no control path.
     - refuted
     - None needed. The swap level shifter steers it towards ``an`` during the second search only, with a fixed half unit on ``an`` for symmetry, and the plan now says so.
     - The ``logic_bench`` row and the ``calibrate`` bench.

Review of the redrawn core
--------------------------

The resized core (S1 at 20 and S2 at 16 units a side, bleeds at L = 3 um), its first redrawn layout and the first wiring script were reviewed by one reviewer who had no part in them. The reviewer read the change, traced the GDS with mesh scripts built on the project's wiring tool, and ran short decks on a copy at tt, slow_cold and fast_hot, at sf and fs, and at -20, 27 and 105 C. No calibration run was made. R42 to R45, R47 and R48 are repaired in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R42
     - The diode loads reached their nets through 0.55 um Metal4 crossover tracks 45 and 31 um long, with two Via3 cuts at each end, about 5.9 ohm a side in series with diode impedances of about 46 ohm on ``ap`` and ``an`` and 58 ohm on ``outp`` and ``outn``. Each stage's gain follows the ratio of its diode group's impedance to its pair's, so with that wiring the core's gain read 4.82 V/V at tt. The extracted netlist carried none of it, so no bench could see it.
     - high
     - Each diode row now lies between two transistor rows turned to face it, and each diode emitter joins its own net's collector track on Metal2, 2.75 um wide and doubled on Metal3 with via arrays. The wiring tool also models ``ap``, ``an``, ``outp`` and ``outn`` as stars from the driving pair's collectors to the diodes, to the S2 and dummy bases and to the port pin, and ``make extract`` writes those resistors into the netlist. Collectors to diodes now measure 0.186 ohm on ``ap`` and ``an`` and 0.219 ohm on ``outp`` and ``outn``.
     - Rows ``gain`` and ``core_gain`` on the netlist with the load wiring. The ``wiring`` bench of ``signoff/gain_core.toml`` prints every star figure.
   * - R43
     - ``ap`` and ``an`` ran from the S1 array out to the Metal5 edge trunk and back into the S2 array, 47 to 55 ohm between the D1 emitters and the S2 bases, in series with S2's input. With that wiring the worst input noise rose from 1.60 to 1.77 nV/rtHz at slow_cold and 105 C.
     - high
     - The S1, S2 and sense-array spines of ``ap`` and ``an`` line up and are joined by Metal5 and TopMetal1 bars, 0.420 ohm from the collectors to the 20 S2 and dummy bases of a side.
     - Rows ``noise``, ``noise_margin``, ``noise_calibrated`` and ``noise_calibrated_margin`` on the netlist with the load wiring.
   * - R44
     - The ``inp`` and ``inn`` pins were 2 um Metal3 pads about 123 um inside the core's edge, so the feed that outside wiring needs to reach them across the Metal5 trunk ring, about 5.4 ohm on Metal3, was not counted. With it and the wiring of R43 the worst noise reached 1.85 nV/rtHz at code 32.
     - medium
     - The pins are 3 um Metal5 squares on the core's lower edge, and the input figure is measured from them.
     - Rows ``input_wiring_inp`` and ``input_wiring_inn``.
   * - R45
     - The trim DAC and the return mirrors connect to the ``ap`` and ``an`` ports at the top level. With the port on the edge trunk their current flowed through about 19 ohm that the S2 bases saw and the signal did not, which raised the LSB at the input from 245 to 328 uV at tt and 27 C.
     - medium
     - The ``ap`` and ``an`` pins sit at the hub of the S1 spine, 0.256 ohm from the collectors, and the netlist carries that resistance.
     - Row ``offset`` over 10 seeds at every corner on the netlist with the load wiring. The ``calibrate`` bench prints the LSB at the output.
   * - R46
     - The wiring resistors take the typical sheet and via resistances at every corner. At the largest values of the process specification (sections 2.13 and 2.14, 103 mohm/sq on Metal2 to Metal5 and 20 ohm a via) the input path would be 1.43 ohm a side and each star figure about twice its typical value.
     - low
     - Open. The input path stays under its 2 ohm at those values, and the diode-side and emitter-side figures rise together, so their effects on the gain largely cancel. This is estimated from the wiring tool with the largest values and not simulated.
     - None yet.
   * - R47
     - The clamp reference's comment said 1.25 uA and 0.5 uA of leakage a clamp, where the runs give 1.37 uA and 0.77 uA a clamp at tt and 27 C.
     - low
     - The comments in ``ip/bias.spice`` now give 1.4 uA and about 0.8 uA a clamp, 0.14% of a diode current.
     - The ``headroom`` bench's ``vce`` row, which the clamps set in overdrive.
   * - R48
     - The bleed reference's width of 958 um over 12 fingers gave fingers of 79.833 um, off the 10 nm grid, which the layout script would refuse when the bias block is drawn.
     - low
     - The reference is 958.08 um, 12 fingers of 79.84 um.
     - The layout script's finger check, once the bias block is drawn.

The reviewer also worked these cases, and none of them held. The sizing arithmetic beside the devices agrees with the unit currents. The shift current of 2.23 uA is 2.9 times the largest sense base current, 0.77 uA at slow_cold and 105 C. The equal-injection definitions of the wiring tool are the right weights for noise and gain, and its rewrite moves the right units. Every pair's centroids coincide to 1 nm in the GDS, and the 92 edge dummies that ``make extract`` drops have every terminal on gnd. At sf and fs the core's gain is 3.959 to 3.975 V/V, and the loop's peak is at most -19.66 dB. These figures are of the first redraw.

Review of the stress fixes
--------------------------

The redesigned comparator and level shifters, the controller's clock gate and stuck-comparator flag, the wire loads and the stress reading at the simulator's own time points were reviewed by one reviewer who had no part in them. The reviewer ran the comparator, level shifter, power, restart and calibrate benches and scratch decks on a copy at the three corners, at sf and fs, and at ss with 3.15 V and 105 C. R49 to R51 are repaired in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R49
     - The slowed clock edges made the path from the comparator clock's logic edge through the level_up, the comparator and the level_down to the logic input 24.21 ns at ss, 3.15 V and 105 C (9.65 ns before), against the 25 ns that the controller's constraints allow, and 25.72 ns with 10 uV of input and every route doubled. In the last step q rose only through the 0.5 um hold PMOS into its 0.15 pF. No row held the path, since ``comparator_resolve`` starts at the shifted clock.
     - medium
     - Each output of the comparator's latch now has a 2 um PMOS that drives it up as soon as the opposite StrongARM output falls, so q no longer waits for the hold PMOS. The path at ss, 3.15 V and 105 C is 21.06 ns in the CI run of this revision.
     - Own row ``comparator_chain``, at most 25 ns, at every corner at -20, 27 and 105 C.
   * - R50
     - At ss, 3.15 V and 105 C the comparator bench's operating point left the output latch balanced, with q and qn both at 1.35 V, in the nominal run and in seed 7, so the bench reported no offset or decision time there.
     - low
     - The hold NMOS on q is a fifth wider than its partner, so that an idle latch prefers q low, and the comparator bench holds q low through its operating point with ``.ic``, which the transient releases. A powered part leaves the balanced state on its own, and the first decision sets the latch either way.
     - Row ``comparator_chain`` runs the comparator bench at slow_cold and 105 C, and the bench fails a run whose latch starts balanced.
   * - R51
     - The floorplan of the top level's route table put the core's input pins at its top edge, where the GDS has them on its lower edge, and left the ap, an, outp and outn pins at the core's edge, where they sit inside it. The route to the swap and the output pins was estimated at 100 um where the pins lie 134 um and 211 um from the core's right edge. At 0.1 fF/um the estimate is a floor, since side coupling adds about 0.08 fF/um a neighbour. Doubling every estimate changed no row, and moved the comparator's path by 0.7 ns.
     - low
     - The top level's table takes its floorplan from the pin positions in the GDS, with the ap, an, outp and outn routes from the pins inside the core.
     - ``tests/test_wire_loads.py`` loads every schematic block with its table. Row ``comparator_chain``, the row most sensitive to the loads, which has 3.9 ns of margin at ss, 3.15 V and 105 C in the CI run with the floor estimate.

The reviewer also worked these cases, and none of them held. The level_up's pull-down flips its latch at a logic supply of 1.08 V at every corner and at sf and fs, and fails only at 0.97 V or below. Both pull-downs are on together for 0.81 ns and both off for 0.88 ns, set_bar and reset_bar are never high together, so the DAC's steering pair is never off together, and the delay into the shunt is at most 14.37 ns at ss and 105 C. The comparator's reset ends 12.6 ns after its clock falls, and no stale decision survives it. The clock gate changes its enable only on rising clock edges, and each search gives six comparator clocks. Codes at opposite rails need a comparator offset of at least 30.75 LSB, which is 23 sigma at slow_cold. The stress check sees all 226 sg13_hv devices, the MIM capacitors see at most 3.59 V against their 15 V rating, and the largest gate-to-bulk voltage, which the check does not read, is 3.59 V on the preamplifier's input device at the first reset after power-up. These figures are of the design before the fixes of R49 and R50.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R52
     - At slow_cold, with a start at the earliest allowed time, the bias filters are still settling during the first search, whose code can differ from a later calibration's.
     - low
     - Datasheet wording only.
     - None.
