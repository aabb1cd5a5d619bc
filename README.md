# nascent-gain

nascent-gain is a fixed-gain, low-noise differential preamplifier for an eddy-current sensor chip on IHP SG13G2. Two npn13G2 differential pairs in cascade each have diode-connected npn13G2 loads that carry half of each collector current, while sg13_hv PMOS bleeds supply the other half. Each pair therefore has a current gain of 2 and the chain has a gain of 4 V/V without feedback. A dummy of the second pair senses that pair's base current, and PMOS mirrors return it to the first pair's outputs. Each mirror input is shifted by a wide PMOS diode of its own length, so that the sense base sits 0.18 to 0.30 V below the supply at every corner and temperature and the dummy never saturates. At every power-up a 6-bit PMOS current-steering DAC trims the input offset, driven by a successive-approximation controller in the 1.2 V logic domain through a preamplified StrongARM comparator and level shifters. The controller searches twice, the second time with the comparator's inputs swapped and a half-size trim unit moved, and applies the rounded average, so that the comparator's offset cancels and the residual carries no bias.

```
          50R  +------------------------------ gain_core -------------------------------+
 inp_src -/\/\-+ inp --[ S1: 20+20 units ]--ap/an--[ S2: 16+16 units ]- outp/outn -----+--> 1 pF each
 inn_src -/\/\-+ inn      diodes 10+10        |        diodes 8+8          |           |
       shunt --+          bleeds (vbpf)       |        bleeds (vbpf)       |           |
                          clamps, trim DAC    +-- dummy D (4+4) -> sense Q7/Q8         |
                          return mirrors <- PMOS-shifted inputs <- Q7/Q8 bases         |
               +-----------------------------------------------------------------------+
  swap -> preamplifier and StrongARM comparator -> level_down -> cal_ctrl (1.2 V) -> level_up x9 -> code, shunt, swap, comparator clock
  iref (50 uA) -> bias -> vbnf (tails), vbc (cascodes), vbpf (bleeds and DAC, filtered), vclamp
```

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` on commit 1fc7519, which ran `signoff run signoff/gain_core.toml` and `signoff run signoff/preamp.toml` at tt, slow_cold and fast_hot with the temperatures each row asks for. The gain core is simulated from its extracted layout, as `make extract` writes it, and every other block from its schematic with estimated wire loads, as `make loads` writes it. Rows with seeds use 10 fixed mismatch seeds at every corner.

| Figure | Limit | Result | Status |
|---|---|---|---|
| Gain at 100 kHz, held code | 3.8 to 4.2 V/V | 3.987 to 4.005 | met |
| Gain of the drawn core alone (row core_gain) | 3.8 to 4.2 V/V | 3.987 to 4.005 | met |
| Input wiring of the drawn core, pin to the 20 S1 bases, a side (own rows) | at most 2 ohm | 1.056 ohm | met |
| Extracted capacitance of each pair of nets, difference (own row) | at most 5% | 0.75% (dcp and dcn) | met |
| Whole circuit, gain of a 100 kHz tone after its own calibration | 3.8 to 4.2 V/V | 4.021 at tt, 4.006 to 4.028 at all corners | met |
| Gain after calibration, 10 seeds | 3.8 to 4.2 V/V | 3.951 to 4.094 | met |
| THD at 100 kHz, 20 mVpp output | at most -40 dB | -50.8 dB worst (slow_cold) | met |
| Input noise at 100 kHz, mid-code, wiring counted | at most 2.0 nV/rtHz, and 1.8 as own margin | 1.609 worst (slow_cold, 105 C) | met |
| Input noise at 100 kHz at each seed's calibrated code, wiring counted | at most 2.0 nV/rtHz, and 1.8 as own margin | 1.619 worst (slow_cold, 105 C, seed 5), all 90 runs | met |
| Input noise at 100 kHz, trim at code 0, wiring counted | at most 2.0 nV/rtHz | 1.729 worst (slow_cold, 105 C) | met |
| Offset after calibration, 10 seeds | at most 0.5 mV | 0.201 mV worst (fast_hot, seed 5) | met |
| Offset after calibration under +2.5 mV and -2.5 mV of sensor EMF | at most 0.5 mV | 0.152 mV worst (fast_hot) | met |
| Offset before calibration, 10 seeds | printed | 0.277 to 3.29 mV | printed |
| Residual after calibration, 10 seeds | printed | 0.022 to 0.771 LSB | printed |
| Supply rejection at 1 MHz, 10 seeds | at least 46 dB | 84.0 dB worst (fast_hot, seed 5) | met |
| Calibration time, first start and restart | at most 40 cycles | 27 cycles | met |
| Power at tt and 3.3 V | at most 26 mW | 17.55 mW | met |
| Largest VCE, overdrive of 100 mV and 300 mV, at the simulator's time points | at most 1.6 V | 1.274 V (fast_hot) | met |
| Largest VCE from the supply ramp through calibration | at most 1.6 V | 1.041 V (slow_cold) | met |
| Largest VGS, VDS or VGD of any sg13_hv device from the supply ramp through calibration, at the simulator's time points (own row) | at most 3.6 V | 3.498 V (fast_hot) | met |
| Dummy VCE, -20 to 105 C | at least 0.3 V | 0.406 V (slow_cold, 105 C) | met |
| Mirror-input VSD, -20 to 105 C | at least 0.1 V | 0.182 V (fast_hot, -20 C) | met |
| Drop across the bias filters at every static operating point | at most 100 uV | 15.5 uV (slow_cold, 105 C, seed 4) | met |
| Compensation loop gain, peak | at most -10 dB | -24.2 dB (fast_hot) | met |
| Comparator offset, one sigma over 10 seeds | at most 2 mV | 1.43 mV (fast_hot) | met |
| Comparator path from the logic clock to `cmp`, -20 to 105 C (own row) | at most 25 ns | 21.06 ns (slow_cold, 105 C) | met |
| Gain drift, -20 to 105 C (stretch) | at most 0.5% | 0.279% (tt) | met |
| THD at 1 MHz (stretch) | at most -34 dB | -50.8 dB | met |
| Verilog-A model gain against the transistors at 100 kHz | at most 1% | 0.104% (fast_hot) | met |
| Verilog-A model's own gain at 100 kHz (own row) | 3.8 to 4.2 V/V | 3.988 to 3.994 | met |
| Controller testbench failures | 0 | 0 of 52 cases | met |
| Unknown controller outputs after a start | 0 | 0 | met |
| Controller setup slack, slow and fast corners, 5% derate | at least 0 ns | 8.425 ns (slow) | met |
| Controller hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.114 ns (fast) | met |
| Controller detailed-route violations | 0 | 0 | met |

The gain core alone passes DRC in the kit's KLayout deck and LVS in signoff's Magic and netgen, and covers 345.6 um by 365.5 um (126,323 um2). Its layout is shown in `doc/gain_core_layout.png`. Every HBT array is common-centroid with dummy units around it, and the p side is drawn as the mirror image of the n side. The project's own measurement of LU.b and of the wide-line spacing finds no violation, with every N+ area within 15.6 um of a substrate tie.

The extraction holds capacitance only, so `make extract` adds the wiring's resistance itself. `tools/core_wiring.py` meshes the drawn metal and vias of each low-impedance net and writes the result into the extracted netlist as noisy resistors. These are the input path from each pin to the 20 S1 bases (1.056 ohm a side), the emitter wiring between the two sides of S1 and S2 (0.127 and 0.159 ohm), and the load nets from each pair's collectors to its diode loads (0.186 and 0.219 ohm), to the next stage's bases (0.420 ohm) and to the port pin. Every noise and gain figure above includes them. In a scratch run of the same extraction without them, the worst input noise read 1.586 nV/rtHz at code 32 and 1.596 at the calibrated codes, against 1.609 and 1.619 with them.

The bias filters carry no current at DC, so the `bias_point` bench prints vbp - vbpf and vbn - vbnf at every corner and temperature as a check of each operating point. They stay under 1 uV at -20 and 27 C. At 105 C vbp - vbpf reaches 9.7 to 15.3 uV, where junction leakage into vbpf flows through its 4 Mohm filter.

The `return_mirror` bench, run by the same sign-off at tt, drives four times the rated swing (80 mVpp at the output). The mirror gives back up to 2.19 uA to each first-stage output, and the gain at that swing is 4.765 V/V with the mirrors and 4.728 V/V with their outputs sent to vcc.

The four planted faults, one of them run against two rows, are each caught in the same run. A crossed S1 base in the layout fails LVS. A plain-diode mirror input fails dummy_vce, with 0.014 V at slow_cold and 105 C. A bleed reference one unit short raises the gain to 4.74 to 4.78 V/V and fails the gain row at every corner and temperature. An average rounded down fails 19 of the controller testbench's 52 cases. The same bleed-reference patch, run once more on the model bench, raises the Verilog-A model's own gain to 4.74 to 4.78 V/V and fails its row at every corner.

The run took 24 min 57 s on 8 cores and 155.6 CPU-minutes (9,249 s user and 89 s system), which `.ci/run` prints at its end. Sampled by run folder in the same run, the calibrate bench spent about 74 CPU-minutes over its 33 runs, the comparator bench 17 over its 42 runs, the chain bench 13, the power bench 12, noise_trim 10 and restart 10. The calibrate and restart benches hold the controller's unknown outputs low before the first start, while the chain and power benches take them at mid-rail, which clocks the comparator from the supply ramp on and makes each of their runs about twice as long.

The datasheet, `doc/datasheet.md`, gives the characteristics over corners and seeds, the calibration timing, the behavioural model and how to use both in your own deck. Every row of this variant is met, and `signoff/pending` lists every row of the gain-8 variant, which is not built yet. `make check` prints that list at its end. The review findings and the tests that cover them are in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the crossings of the specification's ranges in `doc/crossings.md`, which was made on the comparator and level shifters of the previous revision and has not been rerun.

## Using it

You need the project's sign-off tool, `signoff`, on your PATH, together with ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD, KLayout, Magic, Netgen, Python 3 with `venv`, the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`.

Build everything from source, run the unit tests and sign off every configuration in `signoff/` with:

```
make check
```

`make check` also draws the gain core (`make layout`), measures LU.b and the wide-line spacing on it with the project's own script (`make layout-rules`), and extracts it (`make extract`). `.ci/run` installs what is missing and calls `make check`.

The extraction needs one step of its own. signoff writes every extracted npn13G2 with nx alone, which drops the schematic's `selft=0` and turns self-heating back on. `make extract` runs `signoff extract`, restores `selft=0` on every unit and drops the 92 dummy units at the array edges, whose terminals all sit on gnd. Their internal nodes hang on gmin alone and stop ngspice's operating point at -20 C. It then merges the parallel fingers of each MOS device into one device of as many fingers (`tools/merge_fingers.py`), because a PSP instance a finger nearly tripled the time of a calibration run, and last adds the wiring resistors and prints them with the extracted capacitance of every pair of nets. Both configurations simulate the result, `build/pex/gain_core.spice`, through their `extracted` key after signoff has matched it against the schematic.

Other targets:

| Target | What it does |
|---|---|
| `make sim` | the whole chain at typical: power-up, calibration, then a 100 kHz tone |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make layout-png` | the layout picture `doc/gain_core_layout.png` |
| `make model` | the Verilog-A model, compiled with OpenVAF into `build/model/preamp.osdi` (also part of `make build`) |
| `make loads` | a copy of each schematic block with its estimated wire loads in `build/loaded/`, which the benches simulate (also part of `make build`) |
| `make linearity`, `make spectrum`, `make calibration-statistics` | long records on the model, written to `doc/records/` |
| `make logic-flow` | `cal_ctrl` through the stock OpenROAD flow at the slow and fast corners, in `build/logic_flow` |
| `make datasheet` | the datasheet's plots, from the last `make check` run and the linearity record |
| `make hbt-table` | `doc/hbt_table.md`, the npn13G2 table of fT, beta, rbb' and VBE over current density that sets the operating point of the gain core |

## Files

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block: `gain_core`, `bias`, `trim_dac`, `comparator`, `swap`, `shunt`, `level_up`, `level_down`, and the top level `preamp`, with the route-length tables of the schematic blocks in `ip/wire_loads/` |
| `rtl/` | `cal_ctrl` in SystemVerilog, its d_cosim wrapper and its timing constraints |
| `model/` | The Verilog-A model of the amplifier |
| `benches/` | ngspice decks, one a bench, and their shared fixtures |
| `layout/` | The gdstk script that draws `gain_core` and the KLayout script that draws one kit PCell |
| `tools/` | HBT table, waveform, calibration trace, device stress, wire load, layout rule, wiring resistance, finger merge, layout picture, model bench, model record, controller bench, flow and kit cell, and datasheet plot scripts |
| `tests/` | pytest cases, the controller's Icarus testbench and reset test, the planted faults and their inputs |
| `signoff/` | The sign-off configurations of the preamplifier and the drawn core, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings record, outside CI |
| `doc/` | The datasheet and its plots, the design review, the design-failure notes, the crossings record, the HBT table, the layout picture and the model's records in `doc/records/` |
