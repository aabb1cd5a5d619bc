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
     - ``calibrate`` bench with a first start spanning three clock edges and a 20 ns restart. ``tests/logic`` covers pulses from 1 ns to 5 us. The self-checking logic bench is not built yet and is listed as pending.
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
     - The model is written in currents. It is not built yet.
     - Row ``model_gain`` is pending.
   * - R8
     - At 3.45 V the shifters, the comparator's clocked devices and the latch see a full-rail VGS.
     - low
     - Every sg13_hv device at the full rail has L of at least 0.6 um (NMOS) or 0.5 um (PMOS).
     - ``headroom`` prints ``vgs_max_hv_v`` and ``vds_max_hv_v``, 3.45 V at fast_hot.
   * - R9
     - Bridges at a fixed 1.2 V would hide a slow level shifter at slow_cold.
     - low
     - Every d_cosim bridge level and threshold comes from ``{vlogic}``.
     - ``calibrate`` and ``chain`` at slow_cold, with ``vlogic`` at 1.08 V.
   * - C1
     - The filtered DAC bias starts at vcc. A start soon after power-up searches before it settles, and the trim is wrong once it does.
     - high
     - Bypass switches settle both filters while the shunt is closed, and the controller waits eight cycles before the first search. The earliest start is 1 us after the supply and the reference current are valid.
     - ``calibrate``, ``chain`` and ``power`` start from a supply ramp, with start 1.02 us after the supply is valid.
   * - C2
     - A weak or open shunt trims the sensor's signal in as offset, and no bench applied a signal during calibration.
     - high
     - Shunt of W/L 9600, 2.2 ohm at slow_cold.
     - Row ``shunt_on_resistance``. ``calibrate`` applies +2.5 mV during the first calibration and -2.5 mV during the restart, and removes it before each offset reading (row ``offset_with_emf``).
   * - C3
     - done stays high for a few cycles after a new start, before the controller has cleared it.
     - medium
     - done is masked from start's rising edge by the capture flop and then by the synchroniser output.
     - ``tests/logic`` checks a restart after done, restarts one to three cycles before done and a first start with done at 1. Row ``done_after_restart`` in ``calibrate``.
