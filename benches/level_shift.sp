* Level shifter bench

* supplies, one per shifter for the static currents
Vvcc vcc 0 {vdd}
Vlogic vddl 0 {vlogic}
Vclock_vcc vcc_clock 0 {vdd}
Vclock_vddl vddl_clock 0 {vlogic}
Vswitch_vcc vcc_switch 0 {vdd}
Vswitch_vddl vddl_switch 0 {vlogic}
Vdown_vddl vddl_down 0 {vlogic}

* logic input, high from 20 ns to 120 ns
Va a 0 pwl(0 0 20n 0 21n {vlogic} 120n {vlogic} 121n 0)

* Bias for the comparator's preamplifier
Iref vcc iref 50u
Xbias vcc 0 iref vbnf vbc vbp vbpf vclamp vcc 0 bias

* level_up clocking a comparator
Xclock vcc_clock vddl_clock 0 a clock clock_n level_up
Vcm cm 0 {vdd - 0.8}
Xcmp vcc 0 vbnf clock cm cm cmp_q cmp_qn comparator

* level_up driving the shunt switch and the filter bypasses
* Load each output as the preamplifier does, the shunt's 12 pF gate on gate_n.
Xswitch vcc_switch vddl_switch 0 a gate gate_n level_up
Vsensor sensor 0 {vdd - 0.85}
Xshunt vcc gate_n sensor sensor shunt
Xbias_load vcc 0 iref_load vbnf_load vbc_load vbp_load vbpf_load vclamp_load gate gate_n bias
Iref_load vcc iref_load 50u

* level_down from a 3.3 V edge into a logic gate
Vhigh high 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
Xdown vddl_down 0 high low level_down
XMlogic_p logic_in low vddl vddl sg13_lv_pmos w=1.12u l=0.13u
XMlogic_n logic_in low 0 0 sg13_lv_nmos w=0.74u l=0.13u

* idle state guesses
* Guess both bias blocks and the idle comparator, with cmp_q low. The
* comparator's tail hangs on sub-threshold current, so without close guesses
* the operating point fails at sf and -20 C, or gmin stepping leaves the
* comparator's output latch undecided.
.nodeset v(iref)=1 v(vbnf)=1 v(vbc)=1.5 v(vbp)={vdd - 1} v(vbpf)={vdd - 1} v(vclamp)={vdd - 1.7}
.nodeset v(xbias.n1)=0.55 v(xbias.p3)={vdd - 1} v(xbias.x1)={vdd - 0.85}
.nodeset v(iref_load)=1 v(vbnf_load)=1 v(vbc_load)=1.5 v(vbp_load)={vdd - 1} v(vbpf_load)={vdd - 1} v(vclamp_load)={vdd - 1.7}
.nodeset v(xbias_load.n1)=0.55 v(xbias_load.p3)={vdd - 1} v(xbias_load.x1)={vdd - 0.85}
.nodeset v(xcmp.pre_tail)={vdd - 1.84} v(xcmp.pre_n)={vdd - 0.37} v(xcmp.pre_p)={vdd - 0.37} v(xcmp.tail)={vdd - 0.91}
.nodeset v(xcmp.drain_n)={vdd} v(xcmp.drain_p)={vdd} v(xcmp.out_n)={vdd} v(xcmp.out_p)={vdd}
.nodeset v(xcmp.set)=0 v(xcmp.reset)=0 v(cmp_q)=0 v(cmp_qn)={vdd} v(xcmp.clock_bar)={vdd} v(xcmp.slow_clock)=0

.option method=gear reltol=1e-4 noinit
.save v(vcc) v(vddl) v(a) v(clock) v(clock_n) v(gate) v(gate_n) v(high) v(low)
+ i(Vclock_vcc) i(Vclock_vddl) i(Vswitch_vcc) i(Vswitch_vddl) i(Vdown_vddl)

.control
echo "transient, one pulse on each shifter"
tran 0.02n 200n
let half = v(vcc)[0] / 2
let logic_half = v(vddl)[0] / 2

* level_up into the comparator clock
meas tran a_rise when v(a)=logic_half rise=1
meas tran a_fall when v(a)=logic_half fall=1
meas tran clock_rise when v(clock)=half rise=1
meas tran clock_fall when v(clock)=half fall=1
meas tran clock_n_fall when v(clock_n)=half fall=1
meas tran clock_n_rise when v(clock_n)=half rise=1
let up_rise_ns = (clock_rise - a_rise) * 1e9
let up_fall_ns = (clock_fall - a_fall) * 1e9
let up_n_ns = max(clock_n_fall - a_rise, clock_n_rise - a_fall) * 1e9
let up_ns = max(max(up_rise_ns, up_fall_ns), up_n_ns)
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_ns = $&up_ns"

* level_up into the shunt
meas tran gate_rise when v(gate)=half rise=1
meas tran gate_fall when v(gate)=half fall=1
meas tran gate_n_fall when v(gate_n)=half fall=1
meas tran gate_n_rise when v(gate_n)=half rise=1
let up_shunt_rise_ns = (gate_rise - a_rise) * 1e9
let up_shunt_fall_ns = (gate_fall - a_fall) * 1e9
let up_shunt_n_ns = max(gate_n_fall - a_rise, gate_n_rise - a_fall) * 1e9
let up_shunt_ns = max(max(up_shunt_rise_ns, up_shunt_fall_ns), up_shunt_n_ns)
echo "up_shunt_rise_ns = $&up_shunt_rise_ns"
echo "up_shunt_fall_ns = $&up_shunt_fall_ns"
echo "up_shunt_ns = $&up_shunt_ns"

* level_down into a logic gate
meas tran high_rise when v(high)=half rise=1
meas tran high_fall when v(high)=half fall=1
meas tran low_rise when v(low)=logic_half rise=1
meas tran low_fall when v(low)=logic_half fall=1
let down_rise_ns = (low_rise - high_rise) * 1e9
let down_fall_ns = (low_fall - high_fall) * 1e9
let down_ns = max(down_rise_ns, down_fall_ns)
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_ns = $&down_ns"

* static currents with the input high, then low
let up_supply = abs(i(Vclock_vcc)) + abs(i(Vclock_vddl))
let up_shunt_supply = abs(i(Vswitch_vcc)) + abs(i(Vswitch_vddl))
let down_supply = abs(i(Vdown_vddl))
meas tran up_high avg up_supply from=90n to=118n
meas tran up_low avg up_supply from=170n to=198n
meas tran up_shunt_high avg up_shunt_supply from=90n to=118n
meas tran up_shunt_low avg up_shunt_supply from=170n to=198n
meas tran down_high avg down_supply from=90n to=118n
meas tran down_low avg down_supply from=170n to=198n
let up_static_na = max(max(up_high, up_low), max(up_shunt_high, up_shunt_low)) * 1e9
let down_static_na = max(down_high, down_low) * 1e9
echo "up_static_na = $&up_static_na"
echo "down_static_na = $&down_static_na"
.endc

.end
