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

Every figure below is from `signoff run signoff/preamp.toml` on the schematic, at tt, slow_cold and fast_hot with the temperatures each row asks for. The offset and supply rows use 10 fixed mismatch seeds at tt. Nothing here is extracted from a layout yet.

| Figure | Limit | Result | Status |
|---|---|---|---|
| Gain at 100 kHz, held code | 3.8 to 4.2 V/V | 3.877 to 4.030 | met |
| Whole circuit, gain of a 100 kHz tone after its own calibration | 3.8 to 4.2 V/V | 4.025 at tt, 4.008 to 4.031 at all corners | met |
| THD at 100 kHz, 20 mVpp output | at most -40 dB | -50.5 dB worst (slow_cold) | met |
| Input noise at 100 kHz, mid-code | at most 2.0 nV/rtHz | 1.91 worst (slow_cold, 105 C) | met |
| Input noise at 100 kHz, trim at code 0 | at most 2.0 nV/rtHz | 3.79 worst (slow_cold, 105 C) | open |
| Offset after calibration, 10 seeds | at most 0.5 mV | 0.527 worst (one seed) | open |
| Offset before calibration, 10 seeds | printed | 0.14 to 2.71 mV | printed |
| Supply rejection at 1 MHz, 10 seeds | at least 46 dB | 78.5 dB worst | met |
| Calibration time | at most 40 cycles | 27 cycles | met |
| Power at tt and 3.3 V | at most 26 mW | 10.96 mW | met |
| Largest VCE, overdrive of 100 mV and 300 mV | at most 1.6 V | 1.378 V (slow_cold) | met |
| Compensation loop gain, peak | at most -10 dB | -48.1 dB | met |
| Gain drift, -20 to 105 C (stretch) | at most 0.5% | 0.52% | missed, printed |
| THD at 1 MHz (stretch) | at most -34 dB | -50.5 dB | met |

The `return_mirror` bench, run by the same `signoff run` at tt, shows what the return mirrors do at four times the rated swing (80 mVpp at the output). Without the mirrors each first-stage output loses 0.47 to 0.95 uA of base current to S2 and the dummy, and that current follows the signal. With them the net loss is -0.15 to -0.04 uA. The gain at this swing is 4.789 with the mirrors and 4.769 without.

Rows that are not met yet, and parts that are not built yet (the Verilog-A model, the controller's self-checking bench, reset test and flow, the layout and the planted faults), are listed with their reasons in `signoff/pending`. The review findings and the tests that cover them are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.md`.

## Using it

You need the project's sign-off tool, `signoff`, on your PATH, together with ngspice 45, Icarus Verilog, KLayout, Magic, Netgen, Python 3 with `venv`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`.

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
| `make hbt-table` | `doc/hbt_table.md`, the npn13G2 table of fT, beta, rbb' and VBE over current density that sets the operating point of the gain core |

## Files

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block: `gain_core`, `bias`, `trim_dac`, `comparator`, `swap`, `shunt`, `level_up`, `level_down`, and the top level `preamp` |
| `rtl/` | `cal_ctrl` in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, and their shared fixtures |
| `layout/` | The gdstk script that draws `gain_core` and the KLayout script that draws one kit PCell |
| `tools/` | HBT table, waveform, calibration trace, device stress, layout rule and layout picture scripts |
| `tests/` | pytest cases, the controller's Icarus testbench and their inputs |
| `signoff/` | The sign-off configurations of the preamplifier and the drawn core, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings record, outside CI |
| `doc/` | The design review, the design-failure notes, the crossings record, the HBT table and the layout picture |
