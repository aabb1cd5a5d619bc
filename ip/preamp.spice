* nascent-gain preamplifier
.subckt preamp vcc gnd vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp

* Amplifier
Xcore vcc gnd inp inn ap an outp outn ap an vbnf vbc vbpf vclamp gain_core
Xbias vcc gnd iref vbnf vbc vbp vbpf vclamp shunt_on shunt_n bias
Xdac vcc vbpf b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n sw sw_n ap an trim_dac
Xshunt vcc shunt_n inp inn shunt

* Offset comparator
Xswap vcc sw sw_n outp outn cp cn swap
Xcmp vcc gnd vbnf clk cp cn q q_n comparator
Xdown vddl gnd q cmp level_down

* Logic to 3.3 V
Xup0 vcc vddl gnd code0 b0 b0n level_up
Xup1 vcc vddl gnd code1 b1 b1n level_up
Xup2 vcc vddl gnd code2 b2 b2n level_up
Xup3 vcc vddl gnd code3 b3 b3n level_up
Xup4 vcc vddl gnd code4 b4 b4n level_up
Xup5 vcc vddl gnd code5 b5 b5n level_up
Xup6 vcc vddl gnd shunt shunt_on shunt_n level_up
Xup7 vcc vddl gnd swap sw sw_n level_up
Xup8 vcc vddl gnd cmp_clk clk clk_n level_up

.ends preamp
