* Input shunt switch
.subckt shunt vcc en_n inp inn

* Size the switch for under 6 ohm at slow_cold, because the sources total 100 ohm and
* a residual sensor signal would be trimmed in as offset.
XMSH inp en_n inn vcc sg13_hv_pmos w=4800u l=0.5u ng=480   $ W/L 9600, about 2 ohm, so a sensor EMF leaves a tenth of an LSB

.ends shunt
