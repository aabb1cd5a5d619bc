* Preamplifier with its logic inputs held

* Supplies and reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref vcc iref 50u

* Trim code and control inputs
* Hold the code at 1.2 V logic levels, as the controller leaves it after calibration.
.param code=32
Vcode0 code0 0 {vlogic*(floor(code/1)-2*floor(code/2))}
Vcode1 code1 0 {vlogic*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vlogic*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vlogic*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vlogic*(floor(code/16)-2*floor(code/32))}
Vcode5 code5 0 {vlogic*(floor(code/32)-2*floor(code/64))}
Vshunt shunt 0 0
.param swap_level=0
Vswap swap 0 {swap_level*vlogic}
Vcmpclk cmp_clk 0 0

* Device under test with its next stage
.include ip/preamp.spice
Xdut vcc 0 vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp preamp
Cloadp outp 0 1p
Cloadn outn 0 1p

* Leakage paths
* Give every node 1 Tohm to ground, because at sf and -20 C the comparator's
* idle tail and similar nodes hang on sub-threshold currents near 1e-20 A and
* the operating point finds no solution. The added current is under 4 pA.
.option rshunt=1e12

* Starting point for the operating point
* Set the bias and signal nodes near their values, which shortens the search.
.nodeset v(xdut.ap)={vdd-0.78} v(xdut.an)={vdd-0.78} v(outp)={vdd-0.78} v(outn)={vdd-0.78}
.nodeset v(inp)={vdd-0.85} v(inn)={vdd-0.85}
.nodeset v(xdut.xcore.e1)={vdd-1.63} v(xdut.xcore.e2)={vdd-1.56} v(xdut.xcore.e3)={vdd-1.56}
.nodeset v(xdut.xcore.t1)=0.6 v(xdut.xcore.t2)=0.6 v(xdut.xcore.t3)=0.6
.nodeset v(xdut.xcore.dcp)={vdd-0.98} v(xdut.xcore.dcn)={vdd-0.98}
.nodeset v(xdut.xcore.sbp)={vdd-0.2} v(xdut.xcore.sbn)={vdd-0.2}
.nodeset v(xdut.xcore.gp)={vdd-0.75} v(xdut.xcore.gn)={vdd-0.75}
.nodeset v(iref)=1.0 v(xdut.vbnf)=1.0 v(xdut.vbc)=1.56 v(xdut.vbp)={vdd-1.0} v(xdut.vbpf)={vdd-1.0}
.nodeset v(xdut.xbias.p3)={vdd-1.0} v(xdut.xbias.n1)=0.6
.nodeset v(xdut.xbias.x1)={vdd-0.78} v(xdut.vclamp)={vdd-1.61}
.nodeset v(xdut.xdac.s0)={vdd-0.8} v(xdut.xdac.s1)={vdd-0.8} v(xdut.xdac.s2)={vdd-0.8}
.nodeset v(xdut.xdac.s3)={vdd-0.8} v(xdut.xdac.s4)={vdd-0.8} v(xdut.xdac.s5)={vdd-0.8}
