# Noise at code 0, attempt 3: smaller trim unit

## Change
The trim unit shrank from 5.5 to 4.75 uA, so the first stage's diode currents differ less at the ends of the trim.

## Result
The final CI run of this revision (`signoff run signoff/preamp.toml`, extracted gain core) gives 2.09 nV/rtHz at slow_cold and 105 C, 2.11 at tt and 105 C and 2.22 at fast_hot and 105 C, against the limit of 2.0. At -20 and 27 C every corner is at most 1.74 nV/rtHz. A noise breakdown at code 0 shows the filter resistors of vbnf and vbpf and the first stage's tail, whose common noise the diode currents, about 60% apart, turn differential. Lowering it further needs larger filter capacitors or a smaller trim range, and the range is already sized for 4.5 sigma of the measured offset.
