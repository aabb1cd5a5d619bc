* Preamplifier with its logic inputs held

* Supplies and reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref vcc iref 50u

* Trim code and control inputs
* Hold the code at 1.2 V logic levels, as the controller leaves it after calibration.
.param code=32
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
Vcode0 code0 0 {vlogic*bit0}
Vcode1 code1 0 {vlogic*bit1}
Vcode2 code2 0 {vlogic*bit2}
Vcode3 code3 0 {vlogic*bit3}
Vcode4 code4 0 {vlogic*bit4}
Vcode5 code5 0 {vlogic*bit5}
Vshunt shunt 0 0
.param swap_level=0
Vswap swap 0 {swap_level*vlogic}
Vcmpclk cmp_clk 0 0

* Device under test with its next stage
.include build/loaded/preamp.spice
Xdut vcc 0 vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp preamp
Cloadp outp 0 1p
Cloadn outn 0 1p

* Starting point for the operating point
* Give every named net its value at tt and 27 C, and each level shifter the
* state that its held input sets. Without these, gmin and source stepping lose
* their way in some mismatch samples at -20 C, where the shifters' latches and
* the idle comparator hang on sub-threshold currents.
.nodeset v(inp)={vdd-0.85} v(inn)={vdd-0.85} v(iref)=0.98 v(cmp)={vlogic}
.nodeset v(xdut.ap)={vdd-0.77} v(xdut.an)={vdd-0.77} v(outp)={vdd-0.77} v(outn)={vdd-0.77}
.nodeset v(xdut.cp)={vdd-0.77} v(xdut.cn)={vdd-0.77} v(xdut.q)={vdd} v(xdut.q_n)=0
.nodeset v(xdut.clk)=0 v(xdut.clk_n)={vdd} v(xdut.sw)={vdd*swap_level} v(xdut.sw_n)={vdd*(1-swap_level)}
.nodeset v(xdut.shunt_on)=0 v(xdut.shunt_n)={vdd}
.nodeset v(xdut.vbnf)=0.98 v(xdut.vbc)=1.52 v(xdut.vbp)={vdd-0.99} v(xdut.vbpf)={vdd-0.99} v(xdut.vclamp)={vdd-1.61}
.nodeset v(xdut.xbias.n1)=0.60 v(xdut.xbias.p3)={vdd-1.0} v(xdut.xbias.x1)={vdd-0.78}
.nodeset v(xdut.xcore.e1)={vdd-1.62} v(xdut.xcore.e2)={vdd-1.55} v(xdut.xcore.e3)={vdd-1.55}
.nodeset v(xdut.xcore.t1)=0.59 v(xdut.xcore.t2)=0.59 v(xdut.xcore.t3)=0.59
.nodeset v(xdut.xcore.dcp)={vdd-0.99} v(xdut.xcore.dcn)={vdd-0.99}
.nodeset v(xdut.xcore.sbp)={vdd-0.22} v(xdut.xcore.sbn)={vdd-0.22}
.nodeset v(xdut.xcore.gp)={vdd-0.83} v(xdut.xcore.gn)={vdd-0.83}
.nodeset v(xdut.xdac.s0)={vdd-0.74} v(xdut.xdac.s1)={vdd-0.74} v(xdut.xdac.s2)={vdd-0.74}
.nodeset v(xdut.xdac.s3)={vdd-0.74} v(xdut.xdac.s4)={vdd-0.74} v(xdut.xdac.s5)={vdd-0.74} v(xdut.xdac.sh)={vdd-0.76}
.nodeset v(xdut.xcmp.pre_p)={vdd-0.37} v(xdut.xcmp.pre_n)={vdd-0.37} v(xdut.xcmp.pre_tail)={vdd-1.81} v(xdut.xcmp.tail)={vdd-0.91}
.nodeset v(xdut.xcmp.drain_p)={vdd} v(xdut.xcmp.drain_n)={vdd} v(xdut.xcmp.out_p)={vdd} v(xdut.xcmp.out_n)={vdd}
.nodeset v(xdut.xcmp.set)=0 v(xdut.xcmp.reset)=0 v(xdut.xcmp.clock_bar)={vdd} v(xdut.xcmp.slow_clock)=0
.nodeset v(xdut.xdown.mid)=0
.nodeset v(xdut.xup0.an)={vlogic*(1-bit0)} v(xdut.xup0.a_buffered)={vlogic*bit0} v(xdut.xup0.set_bar)={vdd*(1-bit0)} v(xdut.xup0.reset_bar)={vdd*bit0} v(xdut.xup0.pre_y)={vdd*(1-bit0)} v(xdut.xup0.pre_yn)={vdd*bit0}
.nodeset v(xdut.b0)={vdd*bit0} v(xdut.b0n)={vdd*(1-bit0)}
.nodeset v(xdut.xup1.an)={vlogic*(1-bit1)} v(xdut.xup1.a_buffered)={vlogic*bit1} v(xdut.xup1.set_bar)={vdd*(1-bit1)} v(xdut.xup1.reset_bar)={vdd*bit1} v(xdut.xup1.pre_y)={vdd*(1-bit1)} v(xdut.xup1.pre_yn)={vdd*bit1}
.nodeset v(xdut.b1)={vdd*bit1} v(xdut.b1n)={vdd*(1-bit1)}
.nodeset v(xdut.xup2.an)={vlogic*(1-bit2)} v(xdut.xup2.a_buffered)={vlogic*bit2} v(xdut.xup2.set_bar)={vdd*(1-bit2)} v(xdut.xup2.reset_bar)={vdd*bit2} v(xdut.xup2.pre_y)={vdd*(1-bit2)} v(xdut.xup2.pre_yn)={vdd*bit2}
.nodeset v(xdut.b2)={vdd*bit2} v(xdut.b2n)={vdd*(1-bit2)}
.nodeset v(xdut.xup3.an)={vlogic*(1-bit3)} v(xdut.xup3.a_buffered)={vlogic*bit3} v(xdut.xup3.set_bar)={vdd*(1-bit3)} v(xdut.xup3.reset_bar)={vdd*bit3} v(xdut.xup3.pre_y)={vdd*(1-bit3)} v(xdut.xup3.pre_yn)={vdd*bit3}
.nodeset v(xdut.b3)={vdd*bit3} v(xdut.b3n)={vdd*(1-bit3)}
.nodeset v(xdut.xup4.an)={vlogic*(1-bit4)} v(xdut.xup4.a_buffered)={vlogic*bit4} v(xdut.xup4.set_bar)={vdd*(1-bit4)} v(xdut.xup4.reset_bar)={vdd*bit4} v(xdut.xup4.pre_y)={vdd*(1-bit4)} v(xdut.xup4.pre_yn)={vdd*bit4}
.nodeset v(xdut.b4)={vdd*bit4} v(xdut.b4n)={vdd*(1-bit4)}
.nodeset v(xdut.xup5.an)={vlogic*(1-bit5)} v(xdut.xup5.a_buffered)={vlogic*bit5} v(xdut.xup5.set_bar)={vdd*(1-bit5)} v(xdut.xup5.reset_bar)={vdd*bit5} v(xdut.xup5.pre_y)={vdd*(1-bit5)} v(xdut.xup5.pre_yn)={vdd*bit5}
.nodeset v(xdut.b5)={vdd*bit5} v(xdut.b5n)={vdd*(1-bit5)}
.nodeset v(xdut.xup6.an)={vlogic} v(xdut.xup6.a_buffered)=0 v(xdut.xup6.set_bar)={vdd} v(xdut.xup6.reset_bar)=0 v(xdut.xup6.pre_y)={vdd} v(xdut.xup6.pre_yn)=0
.nodeset v(xdut.xup7.an)={vlogic*(1-swap_level)} v(xdut.xup7.a_buffered)={vlogic*swap_level} v(xdut.xup7.set_bar)={vdd*(1-swap_level)} v(xdut.xup7.reset_bar)={vdd*swap_level} v(xdut.xup7.pre_y)={vdd*(1-swap_level)} v(xdut.xup7.pre_yn)={vdd*swap_level}
.nodeset v(xdut.xup8.an)={vlogic} v(xdut.xup8.a_buffered)=0 v(xdut.xup8.set_bar)={vdd} v(xdut.xup8.reset_bar)=0 v(xdut.xup8.pre_y)={vdd} v(xdut.xup8.pre_yn)=0

* Operating point tolerance and check
* Converge to reltol=1e-5. From the node guesses, plain Newton stops within the
* default tolerance while the HBT currents are still up to 1% off, which moved
* the gain by 0.7% at fast_hot and -20 C.
* Keep each analysis's operating point, so that a deck can check that the bias
* filters settled. ngspice falls back to a transient operating point when gmin
* and source stepping both fail, and that leaves the 76 us filters charging.
.option reltol=1e-5 keepopinfo
