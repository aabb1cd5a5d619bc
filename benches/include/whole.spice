* Whole preamplifier with its controller, from a supply ramp

* Supplies and reference, valid 2 us after power-up
* Ramp each along a raised cosine, because a sharp corner at the end of a
* straight ramp stalls the time step on an HBT at slow_cold.
Vcc vcc 0 pwl(0 0 0.25u {vdd*0.0381} 0.5u {vdd*0.1464} 0.75u {vdd*0.3087} 1u {vdd*0.5000} 1.25u {vdd*0.6913} 1.5u {vdd*0.8536} 1.75u {vdd*0.9619} 2u {vdd})
Vddl vddl 0 pwl(0 0 0.25u {vlogic*0.0381} 0.5u {vlogic*0.1464} 0.75u {vlogic*0.3087} 1u {vlogic*0.5000} 1.25u {vlogic*0.6913} 1.5u {vlogic*0.8536} 1.75u {vlogic*0.9619} 2u {vlogic})
Iref vcc iref pwl(0 0 0.25u {50u*0.0381} 0.5u {50u*0.1464} 0.75u {50u*0.3087} 1u {50u*0.5000} 1.25u {50u*0.6913} 1.5u {50u*0.8536} 1.75u {50u*0.9619} 2u {50u})
Vcm cm 0 pwl(0 0 0.25u {(vdd-0.85)*0.0381} 0.5u {(vdd-0.85)*0.1464} 0.75u {(vdd-0.85)*0.3087} 1u {(vdd-0.85)*0.5000} 1.25u {(vdd-0.85)*0.6913} 1.5u {(vdd-0.85)*0.8536} 1.75u {(vdd-0.85)*0.9619} 2u {vdd-0.85})

* Integration
* Use Gear integration at reltol=1e-4 for the whole run. At the default
* reltol=1e-3, and with the trapezoidal method at either tolerance, the time
* step stalls on an S1 unit near the end of the ramp in some mismatch samples.
* The XSPICE devices lower the truncation tolerance trtol from ngspice's 7 to 1,
* and the ramp stalls at 7 as well. Each deck therefore stops 0.2 us after the
* ramp and resumes at trtol=7, which it sets through xtrtol.
.option method=gear reltol=1e-4

* 10 MHz clock with 1 ns edges
* Each deck sets clock_cycles to stop the clock a few cycles after its last
* calibration. Only the controller reads the clock, and its edges would
* otherwise set the time step of everything that follows.
Vclk clk 0 pulse(0 {vlogic} 50n 1n 1n 49n 100n {clock_cycles})

* Controller in d_cosim
.include benches/cal_ctrl_cosim.spice
Xlogic vddl 0 clk start cmp code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done cal_ctrl_cosim

* Device under test with its next stage
.include build/loaded/preamp.spice
Xdut vcc 0 vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp preamp
Cloadp outp 0 1p
Cloadn outn 0 1p
