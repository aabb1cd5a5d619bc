* Input shunt switch
.subckt shunt vcc en_n inp inn

* Size the switch for under 6 ohm at slow_cold, because the sources total 100 ohm and
* a residual sensor signal would be trimmed in as offset.
XMSH inp en_n inn vcc sg13_hv_pmos w=2400u l=0.5u ng=240   $ W/L 4800, 5.9 ohm at tt was too close to 6

.ends shunt
