# Noise at code 0, attempt 1: filtered bias gates

## Change
The tails' gate (vbnf) and the bleed and DAC gate (vbpf) each go through a 4 Mohm rhigh resistor with 19 pF of MIM capacitance, the bleeds move onto vbpf, and the tail reference diode grows for lower flicker noise. The noise of the tail reference diode had reached both tails as common current, which the unequal diode currents of a trimmed part turn into a differential signal.

## Result
At tt and 27 C the input noise at 100 kHz with the trim at code 0 fell from 2.75 nV/rtHz. At slow_cold and 105 C it was still 3.79 nV/rtHz, against the limit of 2.0, because the dummy pair then saturated (design review finding R10).
