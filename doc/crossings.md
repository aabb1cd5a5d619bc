# Crossings of the specification's ranges

The sign-off corners pair slow devices with cold and the low rail, and fast devices with hot and the high rail. This record runs each block's shortest bench at the crossings that the specification's ranges also allow. Every run uses the extracted gain core with the other blocks as schematics and no mismatch.

You repeat the record with:

```
make crossings
```

which runs `signoff sim crossings/crossings.toml BENCH` for every bench named below. The configuration holds no rows, so nothing in it gates CI. The figures are judged here against the limits of the specification and of `signoff/preamp.toml`.

The figures below were made before the comparator and the level shifters were redesigned for their voltage rating and before the schematic blocks carried estimated wire loads (Design review, findings R29 and R30). The record has not been rerun on that design, so its comparator, level shifter and calibration figures describe the earlier circuits. The design review's check of the new circuits at ss, 3.15 V and 105 C and at sf and fs is entered under findings R49 to R51.

## Corners

| Corner | Devices | Passives and HBTs | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| fast_hot_low | ff | bcs | 3.15 V | 105 C |
| slow_bcs | ss | bcs | 3.15 V | -20 C |
| fast_wcs | ff | wcs | 3.45 V | 105 C |
| sf_cold, sf_room, sf_hot | sf | typical | 3.3 V | -20, 27, 105 C |
| fs_cold, fs_room, fs_hot | fs | typical | 3.3 V | -20, 27, 105 C |

Slow and cold at the low rail is the sign-off corner slow_cold, so it is not repeated here.

## Results

The tables come from one `make crossings` run of this revision, on the redrawn core with its wiring resistors in the extracted netlist.

| Corner | Gain (V/V) | Noise, mid-code (nV/rtHz) | Noise, code 0 | Largest VCE (V) | Dummy VCE (V) | Mirror VSD (V) | Loop peak (dB) | Shunt (ohm) | level_up into the shunt (ns) | Comparator resolve (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.996 | 1.243 | 1.354 | 1.216 | 0.555 | 0.219 | -24.3 | 1.92 | 6.99 | 3.55 |
| fast_hot_low | 3.993 | 1.482 | 1.729 | 1.238 | 0.426 | 0.256 | -24.1 | 2.09 | 7.97 | 4.64 |
| slow_bcs | 3.999 | 1.014 | 1.131 | 1.199 | 0.625 | 0.192 | -24.2 | 2.20 | 7.22 | 3.46 |
| fast_wcs | 3.994 | 1.616 | 1.742 | 1.236 | 0.418 | 0.282 | -24.3 | 1.80 | 7.26 | 4.10 |
| sf_cold | 4.002 | 1.071 | 1.149 | 1.190 | 0.634 | 0.188 | -24.4 | 1.63 | 6.08 | 3.01 |
| sf_room | 3.998 | 1.242 | 1.352 | 1.214 | 0.557 | 0.217 | -24.3 | 1.78 | 6.80 | 3.62 |
| sf_hot | 3.991 | 1.534 | 1.698 | 1.240 | 0.421 | 0.269 | -24.2 | 2.06 | 8.08 | 4.79 |
| fs_cold | 3.998 | 1.074 | 1.152 | 1.194 | 0.629 | 0.193 | -24.3 | 1.89 | 6.45 | 2.88 |
| fs_room | 3.994 | 1.245 | 1.357 | 1.218 | 0.552 | 0.222 | -24.3 | 2.06 | 7.20 | 3.48 |
| fs_hot | 3.987 | 1.538 | 1.705 | 1.243 | 0.415 | 0.275 | -24.2 | 2.37 | 8.55 | 4.62 |

The largest VCE includes the 100 mV and 300 mV overdrive steps of both signs. The comparator's trip point without mismatch reads zero at every crossing, to the 20 uV resolution of its search. The drop across the bias filters, vbp - vbpf, is under 1 uV at -20 and 27 C and at most 16.2 uV at 105 C, where junction leakage flows through them.

Every figure meets its limit at every crossing. The noise is highest at fast_wcs and 105 C, 1.616 nV/rtHz at mid-code and 1.742 at code 0, close to the worst sign-off corner and inside the 1.8 nV/rtHz margin.

The whole circuit calibrates at every crossing with its controller in d_cosim. Without mismatch the search ends at code 32 everywhere, half an LSB from the null between codes 31 and 32.

| Corner | Cycles | Offset after calibration (mV) | Residual (LSB) | Gain after calibration (V/V) |
|---|---|---|---|---|
| tt | 27 | 0.122 | 0.492 | 4.000 |
| fast_hot_low | 27 | 0.151 | 0.492 | 3.994 |
| slow_bcs | 27 | 0.102 | 0.491 | 4.006 |
| fast_wcs | 27 | 0.156 | 0.494 | 3.993 |
| sf_cold | 27 | 0.104 | 0.491 | 4.008 |
| sf_room | 27 | 0.122 | 0.492 | 4.001 |
| sf_hot | 27 | 0.154 | 0.495 | 3.991 |
| fs_cold | 27 | 0.104 | 0.491 | 4.006 |
| fs_room | 27 | 0.122 | 0.491 | 3.999 |
| fs_hot | 27 | 0.153 | 0.492 | 3.989 |

## What was mended

The comparator bench found no operating point at sf and -20 C. Its idle comparator's tail hangs on sub-threshold current there, as the static benches' nodes did (review finding R16). The first repair put 1 Tohm from every node to ground, which biased the bias filters (review finding R25). The comparator and level shifter benches now start from node guesses of their idle state instead, as the static benches do, and the tables show the runs after that change. No row covers sf, so the case stays in this record rather than in the sign-off.

