# Noise at code 0, attempt 2: mirror-input shift

## Change
Each return-mirror input is shifted by a wide PMOS diode of its own length, so that the sense bases sit 0.18 to 0.30 V below vcc at every corner and temperature and the dummy pair no longer saturates. The saturated dummy had let the sense transistors' noise into the first stage's outputs (design review finding R13).

## Result
At slow_cold and 105 C the input noise at 100 kHz with the trim at code 0 fell from 3.79 to 2.10 nV/rtHz, still above the limit of 2.0.
