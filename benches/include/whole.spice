* Whole preamplifier with its controller, from a supply ramp

* Supplies and reference, valid 2 us after power-up
Vcc vcc 0 pwl(0 0 2u {vdd})
Vddl vddl 0 pwl(0 0 2u {vlogic})
Iref vcc iref pwl(0 0 2u 50u)
Vcm cm 0 pwl(0 0 2u {vdd-0.85})

* 10 MHz clock with 1 ns edges
Vclk clk 0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)

* Controller in d_cosim
.include benches/cal_ctrl_cosim.spice
Xlogic vddl 0 clk start cmp code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done cal_ctrl_cosim

* Device under test with its next stage
.include ip/preamp.spice
Xdut vcc 0 vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp preamp
Cloadp outp 0 1p
Cloadn outn 0 1p

