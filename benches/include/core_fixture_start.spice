* Starting point for the core fixture

* Give the named nets of an instance Xfixture their values at tt and 27 C, as
* benches/include/static.spice does for the whole preamplifier, so that the
* operating point converges at the slow and cold crossings too.
.nodeset v(inp)={vdd-0.85} v(inn)={vdd-0.85} v(iref)=0.98
.nodeset v(ap)={vdd-0.77} v(an)={vdd-0.77} v(outp)={vdd-0.77} v(outn)={vdd-0.77}
.nodeset v(xfixture.vbnf)=0.98 v(xfixture.vbc)=1.52 v(xfixture.vbp)={vdd-0.99} v(xfixture.vbpf)={vdd-0.99} v(xfixture.vclamp)={vdd-1.61}
.nodeset v(xfixture.xbias.n1)=0.60 v(xfixture.xbias.p3)={vdd-1.0} v(xfixture.xbias.x1)={vdd-0.78}
.nodeset v(xfixture.xcore.e1)={vdd-1.62} v(xfixture.xcore.e2)={vdd-1.55} v(xfixture.xcore.e3)={vdd-1.55}
.nodeset v(xfixture.xcore.t1)=0.59 v(xfixture.xcore.t2)=0.59 v(xfixture.xcore.t3)=0.59
.nodeset v(xfixture.xcore.dcp)={vdd-0.99} v(xfixture.xcore.dcn)={vdd-0.99}
.nodeset v(xfixture.xcore.sbp)={vdd-0.22} v(xfixture.xcore.sbn)={vdd-0.22}
.nodeset v(xfixture.xcore.gp)={vdd-0.83} v(xfixture.xcore.gn)={vdd-0.83}
.nodeset v(xfixture.xdac.s0)={vdd-0.74} v(xfixture.xdac.s1)={vdd-0.74} v(xfixture.xdac.s2)={vdd-0.74}
.nodeset v(xfixture.xdac.s3)={vdd-0.74} v(xfixture.xdac.s4)={vdd-0.74} v(xfixture.xdac.s5)={vdd-0.74} v(xfixture.xdac.sh)={vdd-0.76}

* Level shifters with their inputs held
* Every fixed input is low but the top code bit.
.nodeset v(xfixture.xshunt_up.an)={vlogic} v(xfixture.xshunt_up.a_buffered)=0 v(xfixture.xshunt_up.set_bar)={vdd} v(xfixture.xshunt_up.reset_bar)=0 v(xfixture.xshunt_up.pre_y)={vdd} v(xfixture.xshunt_up.pre_yn)=0
.nodeset v(xfixture.xswap_up.an)={vlogic} v(xfixture.xswap_up.a_buffered)=0 v(xfixture.xswap_up.set_bar)={vdd} v(xfixture.xswap_up.reset_bar)=0 v(xfixture.xswap_up.pre_y)={vdd} v(xfixture.xswap_up.pre_yn)=0
.nodeset v(xfixture.xup0.an)={vlogic} v(xfixture.xup0.a_buffered)=0 v(xfixture.xup0.set_bar)={vdd} v(xfixture.xup0.reset_bar)=0 v(xfixture.xup0.pre_y)={vdd} v(xfixture.xup0.pre_yn)=0
.nodeset v(xfixture.xup1.an)={vlogic} v(xfixture.xup1.a_buffered)=0 v(xfixture.xup1.set_bar)={vdd} v(xfixture.xup1.reset_bar)=0 v(xfixture.xup1.pre_y)={vdd} v(xfixture.xup1.pre_yn)=0
.nodeset v(xfixture.xup2.an)={vlogic} v(xfixture.xup2.a_buffered)=0 v(xfixture.xup2.set_bar)={vdd} v(xfixture.xup2.reset_bar)=0 v(xfixture.xup2.pre_y)={vdd} v(xfixture.xup2.pre_yn)=0
.nodeset v(xfixture.xup3.an)={vlogic} v(xfixture.xup3.a_buffered)=0 v(xfixture.xup3.set_bar)={vdd} v(xfixture.xup3.reset_bar)=0 v(xfixture.xup3.pre_y)={vdd} v(xfixture.xup3.pre_yn)=0
.nodeset v(xfixture.xup4.an)={vlogic} v(xfixture.xup4.a_buffered)=0 v(xfixture.xup4.set_bar)={vdd} v(xfixture.xup4.reset_bar)=0 v(xfixture.xup4.pre_y)={vdd} v(xfixture.xup4.pre_yn)=0
.nodeset v(xfixture.xup5.an)=0 v(xfixture.xup5.a_buffered)={vlogic} v(xfixture.xup5.set_bar)=0 v(xfixture.xup5.reset_bar)={vdd} v(xfixture.xup5.pre_y)=0 v(xfixture.xup5.pre_yn)={vdd}
.nodeset v(xfixture.shunt_on)=0 v(xfixture.shunt_n)={vdd} v(xfixture.sw)=0 v(xfixture.sw_n)={vdd}
.nodeset v(xfixture.b0)=0 v(xfixture.b1)=0 v(xfixture.b2)=0 v(xfixture.b3)=0 v(xfixture.b4)=0 v(xfixture.b5)={vdd}
.nodeset v(xfixture.b0n)={vdd} v(xfixture.b1n)={vdd} v(xfixture.b2n)={vdd} v(xfixture.b3n)={vdd} v(xfixture.b4n)={vdd} v(xfixture.b5n)=0
