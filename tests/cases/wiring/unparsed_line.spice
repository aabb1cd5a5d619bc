* small core, drawn by the core wiring tests
.subckt gain_core inp inn ap an outp outn rp rn
X1 an inp e1 gnd npn13g2 nx=1 selft=0
X2 an inp e1 gnd npn13g2 nx=1 selft=0
Lstray an inp 1n
X4 ap inn e1 gnd npn13g2 nx=1 selft=0
X5 outn ap e2 gnd npn13g2 nx=1 selft=0
X6 outn ap e2 gnd npn13g2 nx=1 selft=0
X7 outp an e2 gnd npn13g2 nx=1 selft=0
X8 outp an e2 gnd npn13g2 nx=1 selft=0
X9 dcp ap e3 gnd npn13g2 nx=1 selft=0
X10 dcn an e3 gnd npn13g2 nx=1 selft=0
X11 e1 vbc t1 gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
+ pre_layout=0
Cw0 inp inn 1f
Cw1 inp gnd 10f
Cw2 inn gnd 10.5e-15
Cw3 ap gnd 20f
Cw4 an gnd 20.2f
Cw5 outp gnd 10f
Cw6 outn gnd 8f
Cw7 dcp gnd 3f
Cw8 dcn gnd 3f
Cw9 sbp gnd 4f
Cw10 sbn gnd 4f
Cw11 gp gnd 5f
Cw12 gn gnd 5f
Cw13 rp gnd 0.006p
Cw14 rn gnd 6f
.ends gain_core
