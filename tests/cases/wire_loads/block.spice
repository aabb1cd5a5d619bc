* Wire load test block
.subckt block vcc gnd in out
* divider and filter
XR1 in mid gnd rppd w=1u l=10u
R2 mid out 1meg
XM1 out mid gnd gnd sg13_hv_nmos w=1u
+ l=1u
.ends block
