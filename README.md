# nascent-gain

nascent-gain is a fixed-gain, low-noise differential preamplifier for an eddy-current sensor chip on IHP SG13G2. Two npn13G2 differential pairs in cascade each have diode-connected npn13G2 loads that carry half of each collector current, while sg13_hv PMOS bleeds supply the other half. Each pair therefore has a current gain of 2 and the chain has a gain of 4 V/V without feedback. A dummy of the second pair senses that pair's base current, and PMOS mirrors return it to the first pair's outputs. Each mirror input is shifted by a wide PMOS diode of its own length, so that the sense base sits 0.18 to 0.30 V below the supply at every corner and temperature and the dummy never saturates. At every power-up a 6-bit PMOS current-steering DAC trims the input offset, driven by a successive-approximation controller in the 1.2 V logic domain through a preamplified StrongARM comparator and level shifters. The controller searches twice, the second time with the comparator's inputs swapped and a half-size trim unit moved, and applies the rounded average, so that the comparator's offset cancels and the residual carries no bias.

```
          50R  +------------------------------ gain_core -------------------------------+
 inp_src -/\/\-+ inp --[ S1: 16+16 units ]--ap/an--[ S2: 8+8 units ]-- outp/outn ------+--> 1 pF each
 inn_src -/\/\-+ inn      diodes 8+8          |        diodes 4+4          |           |
       shunt --+          bleeds (vbpf)       |        bleeds (vbpf)       |           |
                          clamps, trim DAC    +-- dummy D (2+2) -> sense Q7/Q8         |
                          return mirrors <- PMOS-shifted inputs <- Q7/Q8 bases         |
               +-----------------------------------------------------------------------+
  swap -> preamplifier and StrongARM comparator -> level_down -> cal_ctrl (1.2 V) -> level_up x9 -> code, shunt, swap, comparator clock
  iref (50 uA) -> bias -> vbnf (tails), vbc (cascodes), vbpf (bleeds and DAC, filtered), vclamp
```

## Results

Every figure below is from the final CI run of this revision, `signoff run signoff/preamp.toml` and `signoff run signoff/gain_core.toml` on a clean clone, at tt, slow_cold and fast_hot with the temperatures each row asks for. The gain core is simulated from its extracted layout, with `selft=0` restored as `make extract` describes, and every other block from its schematic. Rows with seeds use 10 fixed mismatch seeds at every corner.

| Figure | Limit | Result | Status |
|---|---|---|---|
| Gain at 100 kHz, held code | 3.8 to 4.2 V/V | 4.020 to 4.065 | met |
| Gain of the drawn core alone (row core_gain) | 3.8 to 4.2 V/V | 4.020 to 4.065 | met |
| Whole circuit, gain of a 100 kHz tone after its own calibration | 3.8 to 4.2 V/V | 4.005 at tt, 3.987 to 4.012 at all corners | met |
| Gain after calibration, 10 seeds | 3.8 to 4.2 V/V | 3.951 to 4.097 | met |
| THD at 100 kHz, 20 mVpp output | at most -40 dB | -50.3 dB worst (slow_cold) | met |
| Input noise at 100 kHz, mid-code | at most 2.0 nV/rtHz | 1.886 worst (slow_cold, 105 C) | met |
| Input noise at 100 kHz at each seed's calibrated code | at most 2.0 nV/rtHz | at most 1.91 in 89 of 90 runs; one sample at fast_hot and -20 C finds no operating point | open |
| Input noise at 100 kHz, trim at code 0 | at most 2.0 nV/rtHz | 2.223 worst (fast_hot, 105 C) | open |
| Offset after calibration, 10 seeds | at most 0.5 mV | 0.250 mV worst (fast_hot) | met |
| Offset before calibration, 10 seeds | printed | 0.037 to 5.13 mV (largest at fast_hot, seed 3) | printed |
| Residual after calibration, 10 seeds | printed | 0.011 to 0.695 LSB | printed |
| Supply rejection at 1 MHz, 10 seeds | at least 46 dB | 76.2 dB worst (fast_hot) | met |
| Calibration time | at most 40 cycles | 27 cycles | met |
| Power at tt and 3.3 V | at most 26 mW | 12.25 mW | met |
| Largest VCE, overdrive of 100 mV and 300 mV | at most 1.6 V | 1.296 V (fast_hot) | met |
| Largest VCE from the supply ramp through calibration | at most 1.6 V | 1.037 V (slow_cold) | met |
| Dummy VCE, -20 to 105 C | at least 0.3 V | 0.405 V (slow_cold, 105 C) | met |
| Mirror-input VSD, -20 to 105 C | at least 0.1 V | 0.182 V (fast_hot, -20 C) | met |
| Compensation loop gain, peak | at most -10 dB | -18.5 dB (fast_hot) | met |
| Comparator offset, one sigma over 10 seeds | at most 2 mV | 1.57 mV (fast_hot) | met |
| Gain drift, -20 to 105 C (stretch) | at most 0.5% | 1.10% | missed, printed |
| THD at 1 MHz (stretch) | at most -34 dB | -50.3 dB | met |
| Verilog-A model gain against the transistors at 100 kHz | at most 1% | 0.113% (tt) | met |
| Controller testbench failures | 0 | 0 of 50 cases | met |
| Unknown controller outputs after a start | 0 | 0 | met |
| Controller setup slack, slow and fast corners, 5% derate | at least 0 ns | 8.341 ns (slow) | met |
| Controller hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.106 ns (fast) | met |
| Controller detailed-route violations | 0 | 0 | met |

The gain core alone passes DRC in the kit's KLayout deck and LVS in signoff's Magic and netgen, and covers 195.4 um by 284.0 um (55,488 um2). Its layout is shown in `doc/gain_core_layout.png`. The project's own measurement of LU.b and of the wide-line spacing finds no violation, with every N+ area within 12.8 um of a substrate tie.

The extracted core shows 1.2% more gain than its schematic (4.048 against 4.001 V/V at tt). Its single-finger MOS devices draw more gate current through the 4 Mohm bias filters than the schematic's multi-finger ones, which lowers vbpf by about 1 mV and raises the bleed currents. This also raises the gain drift, a stretch row, to 1.10% (0.44% on the schematic).

The `return_mirror` bench, run by the same sign-off at tt, drives four times the rated swing (80 mVpp at the output). The mirror gives back up to 1.10 uA to each first-stage output, and the gain at that swing is 4.854 with the mirrors and 4.830 with their outputs sent to vcc.

The four planted faults are each caught. A crossed S1 base in the layout fails LVS, a plain-diode mirror input fails dummy_vce, a bleed reference one unit short raises the gain to 4.84 V/V at tt and fails the gain row at every corner, and an average rounded down fails 17 of the controller testbench's 50 cases, all in the fault runs of the final CI run. Run by hand on a copy with the bleed fault applied, `signoff sim signoff/preamp.toml model --corner tt` moves the model's gain with the transistors', to 4.845 against 4.844 V/V.

The datasheet, `doc/datasheet.md`, gives the characteristics over corners and seeds, the calibration timing, the behavioural model and how to use both in your own deck. The two rows that stay open, noise_code_ends and noise_calibrated, are listed with their reasons and attempts in `signoff/pending`. The review findings and the tests that cover them are in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the crossings of the specification's ranges in `doc/crossings.md`.

## Using it

You need the project's sign-off tool, `signoff`, on your PATH, together with ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD, KLayout, Magic, Netgen, Python 3 with `venv`, the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`.

Build everything from source, run the unit tests and sign off every configuration in `signoff/` with:

```
make check
```

`make check` also draws the gain core (`make layout`), measures LU.b and the wide-line spacing on it with the project's own script (`make layout-rules`), and extracts it (`make extract`). `.ci/run` installs what is missing and calls `make check`.

The extraction needs one step of its own. signoff writes every extracted npn13G2 with nx alone, which drops the schematic's `selft=0` and turns self-heating back on, and then the 28 current-free dummy units at the array edges stop the operating point at -20 C. `make extract` runs `signoff extract` and restores `selft=0` on every unit in `build/pex/gain_core.spice`, which both configurations simulate through their `extracted` key after signoff has matched it against the schematic.

Other targets:

| Target | What it does |
|---|---|
| `make sim` | the whole chain at typical: power-up, calibration, then a 100 kHz tone |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make layout-png` | the layout picture `doc/gain_core_layout.png` |
| `make model` | the Verilog-A model, compiled with OpenVAF into `build/model/preamp.osdi` (also part of `make build`) |
| `make linearity`, `make spectrum`, `make calibration-statistics` | long records on the model, written to `doc/records/` |
| `make logic-flow` | `cal_ctrl` through the stock OpenROAD flow at the slow and fast corners, in `build/logic_flow` |
| `make datasheet` | the datasheet's plots, from the last `make check` run and the linearity record |
| `make hbt-table` | `doc/hbt_table.md`, the npn13G2 table of fT, beta, rbb' and VBE over current density that sets the operating point of the gain core |

## Files

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block: `gain_core`, `bias`, `trim_dac`, `comparator`, `swap`, `shunt`, `level_up`, `level_down`, and the top level `preamp` |
| `rtl/` | `cal_ctrl` in SystemVerilog, its d_cosim wrapper and its timing constraints |
| `model/` | The Verilog-A model of the amplifier |
| `benches/` | ngspice decks, one a bench, and their shared fixtures |
| `layout/` | The gdstk script that draws `gain_core` and the KLayout script that draws one kit PCell |
| `tools/` | HBT table, waveform, calibration trace, device stress, layout rule, layout picture, model bench, model record, controller bench and flow, and datasheet plot scripts |
| `tests/` | pytest cases, the controller's Icarus testbench and reset test, the planted faults and their inputs |
| `signoff/` | The sign-off configurations of the preamplifier and the drawn core, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings record, outside CI |
| `doc/` | The datasheet and its plots, the design review, the design-failure notes, the crossings record, the HBT table, the layout picture and the model's records in `doc/records/` |
