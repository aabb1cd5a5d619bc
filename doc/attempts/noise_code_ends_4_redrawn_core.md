# Noise at code 0, attempt 4: redrawn core

## Change
S1 grew to 20 units a side at 1.25 mA and S2 to 16 units a side at 1.0 mA, and every bleed, DAC unit and the bleed reference moved from L = 1.5 um to 3 um. The input, emitter and load wiring of the drawn core is now in the extracted netlist.

## Result
The clean-clone CI run of commit 4b8a2ce (`signoff run signoff/preamp.toml`, extracted gain core with its wiring resistors) gives at most 1.729 nV/rtHz with the trim at code 0, at slow_cold and 105 C, and 1.73 at fast_hot and 105 C, against the limit of 2.0. The row noise_code_ends is met and has left `signoff/pending`. Before the bleeds moved to L = 3 um, the schematic of the resized core gave 1.85 nV/rtHz at fast_hot and 105 C.
