* Comparator input swap
.subckt swap vcc sw swn outp outn cp cn

* Straight pair, on while sw is low
XMS1 cp sw outp vcc sg13_hv_pmos w=2u l=0.5u    $ small, so the kickback charge into 1 pF stays low
XMS2 cn sw outn vcc sg13_hv_pmos w=2u l=0.5u

* Crossed pair, on while swn is low
XMX1 cn swn outp vcc sg13_hv_pmos w=2u l=0.5u
XMX2 cp swn outn vcc sg13_hv_pmos w=2u l=0.5u

.ends swap
