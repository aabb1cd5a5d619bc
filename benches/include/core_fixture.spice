* Gain core with bias and trim, return mirrors brought out

* The trim holds mid-code (32) and the shunt stays open. The return mirror
* outputs rp and rn are ports, so that a bench can measure or divert them.

* Operating point tolerance and check
* Converge to reltol=1e-5, as the preamplifier's static benches do, and keep
* each analysis's operating point, so that a bench can check that the bias
* filters settled.
.option reltol=1e-5 keepopinfo

.subckt core_fixture vcc vddl iref inp inn outp outn ap an rp rn

* Bias and shunt
Xbias vcc 0 iref vbnf vbc vbp vbpf vclamp shunt_on shunt_n bias
Xshunt_up vcc vddl 0 0 shunt_on shunt_n level_up
Xshunt vcc shunt_n inp inn shunt

* Trim at mid-code
Xdac vcc vbpf b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n sw sw_n ap an trim_dac
Xswap_up vcc vddl 0 0 sw sw_n level_up
Xup0 vcc vddl 0 0 b0 b0n level_up
Xup1 vcc vddl 0 0 b1 b1n level_up
Xup2 vcc vddl 0 0 b2 b2n level_up
Xup3 vcc vddl 0 0 b3 b3n level_up
Xup4 vcc vddl 0 0 b4 b4n level_up
Xup5 vcc vddl 0 vddl b5 b5n level_up

* Core
Xcore vcc 0 inp inn ap an outp outn rp rn vbnf vbc vbpf vclamp gain_core

.ends core_fixture
