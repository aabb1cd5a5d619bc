# Crossings of the specification's ranges

The sign-off corners pair slow devices with cold and the low rail, and fast devices with hot and the high rail. This record runs each block's shortest bench at the crossings that the specification's ranges also allow. Every run uses the extracted gain core with the other blocks as schematics and no mismatch.

You repeat the record with:

```
make crossings
```

which runs `signoff sim crossings/crossings.toml BENCH` for every bench named below. The configuration holds no rows, so nothing in it gates CI. The figures are judged here against the limits of the specification and of `signoff/preamp.toml`.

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

The tables come from one `make crossings` run of this revision, with every deck free of leakage options.

| Corner | Gain (V/V) | Noise, mid-code (nV/rtHz) | Noise, code 0 | Largest VCE (V) | Dummy VCE (V) | Mirror VSD (V) | Loop peak (dB) | Shunt (ohm) | level_up into the shunt (ns) | Comparator resolve (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.992 | 1.469 | 1.669 | 1.294 | 0.555 | 0.219 | -19.1 | 1.92 | 6.99 | 3.55 |
| fast_hot_low | 3.988 | 1.751 | 2.217 | 1.296 | 0.425 | 0.256 | -18.4 | 2.09 | 7.97 | 4.64 |
| slow_bcs | 3.989 | 1.201 | 1.423 | 1.279 | 0.625 | 0.192 | -19.4 | 2.20 | 7.22 | 3.46 |
| fast_wcs | 3.992 | 1.897 | 2.111 | 1.301 | 0.418 | 0.282 | -18.8 | 1.81 | 7.26 | 4.10 |
| sf_cold | 4.003 | 1.268 | 1.411 | 1.268 | 0.634 | 0.188 | -19.6 | 1.63 | 6.08 | 3.01 |
| sf_room | 3.997 | 1.467 | 1.667 | 1.292 | 0.557 | 0.217 | -19.1 | 1.78 | 6.80 | 3.62 |
| sf_hot | 3.984 | 1.810 | 2.105 | 1.301 | 0.421 | 0.269 | -18.6 | 2.06 | 8.08 | 4.79 |
| fs_cold | 3.992 | 1.272 | 1.414 | 1.272 | 0.629 | 0.193 | -19.6 | 1.89 | 6.45 | 2.88 |
| fs_room | 3.987 | 1.472 | 1.671 | 1.296 | 0.552 | 0.222 | -19.1 | 2.06 | 7.20 | 3.48 |
| fs_hot | 3.975 | 1.816 | 2.110 | 1.302 | 0.415 | 0.275 | -18.5 | 2.37 | 8.55 | 4.62 |

The largest VCE includes the 100 mV and 300 mV overdrive steps of both signs. The comparator's trip point without mismatch reads zero at every crossing, to the 20 uV resolution of its search. The drop across the bias filters, vbp - vbpf, is under 1 uV at -20 and 27 C and 10 to 17 uV at 105 C, where junction leakage flows through them.

Every figure meets its limit at every crossing except the noise at code 0, which is the pending row noise_code_ends at the sign-off corners too (2.217 nV/rtHz at fast_hot_low and 105 C). The mid-code noise is highest at fast_wcs, 1.897 nV/rtHz, close to the worst sign-off corner.

The whole circuit calibrates at every crossing with its controller in d_cosim. Without mismatch the search ends at code 32 everywhere, half an LSB from the null between codes 31 and 32.

| Corner | Cycles | Offset after calibration (mV) | Residual (LSB) | Gain after calibration (V/V) |
|---|---|---|---|---|
| tt | 27 | 0.139 | 0.484 | 3.982 |
| fast_hot_low | 27 | 0.172 | 0.484 | 3.974 |
| slow_bcs | 27 | 0.116 | 0.485 | 3.986 |
| fast_wcs | 27 | 0.177 | 0.485 | 3.976 |
| sf_cold | 27 | 0.119 | 0.484 | 3.992 |
| sf_room | 27 | 0.139 | 0.484 | 3.985 |
| sf_hot | 27 | 0.174 | 0.484 | 3.971 |
| fs_cold | 27 | 0.119 | 0.485 | 3.986 |
| fs_room | 27 | 0.139 | 0.485 | 3.979 |
| fs_hot | 27 | 0.174 | 0.485 | 3.964 |

## What was mended

The comparator bench found no operating point at sf and -20 C. Its idle comparator's tail hangs on sub-threshold current there, as the static benches' nodes did (review finding R16). The first repair put 1 Tohm from every node to ground, which biased the bias filters (review finding R25). The comparator and level shifter benches now start from node guesses of their idle state instead, as the static benches do, and the tables show the runs after that change. No row covers sf, so the case stays in this record rather than in the sign-off.

