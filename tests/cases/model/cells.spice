* Two subcircuits with continuation lines and comments
.subckt gain_core vcc gnd inp inn ap an
XQ1 an inp e1 gnd npn13G2 selft=0 $ pair unit
XQ2 ap inn e1 gnd npn13G2
+ selft=0
XD1 vcc vcc ap gnd npn13G2 selft=0
XM1 ap vbpf vcc vcc sg13_hv_pmos w=10u
+ l=1.5u
.ends gain_core
.subckt trim_dac vcc vbpf ap an
XMU0 s0 vbpf vcc vcc sg13_hv_pmos w=3.8u l=1.5u
.ends trim_dac
