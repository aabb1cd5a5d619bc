* stress test cells
.subckt pair vcc c e
XQA c vcc e 0 npn13G2
XM1 c vcc e 0 sg13_hv_nmos w=1u l=0.6u
.ends pair
.subckt dummy vcc c e
XQ5_01 c vcc e 0 npn13G2
.ends dummy
.subckt sense vcc c e
XQ7_01 c vcc e 0 npn13G2
.ends sense
.subckt top vcc in out
Xpair vcc out mid pair
Xd vcc in e3 dummy
Xs vcc vcc dcp sense
XMP out in vcc vcc sg13_hv_pmos
+ w=2u l=0.5u
XMI sbp gp vcc vcc sg13_hv_pmos w=2u l=1u
XMS gp gp sbp sbp sg13_hv_pmos w=40u l=1u
.ends top
