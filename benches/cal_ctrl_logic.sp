* Calibration controller harness check

* Controller outputs before the first start, at mid-rail
.param undefined_level={vlogic/2}

.include cal_ctrl_cosim.spice

* Amplifier balance and comparator offset, in DAC steps
.param balance=23.4
.param offset=1.3
.param step_volts=1m
.param common_mode=1.65

* Supply and stimulus
vsupply vddl 0 {vlogic}
vclock clk 0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
* Hold start across three rising clock edges
vstart start 0 pulse(0 {vlogic} 330n 1n 1n 300n 100u)

xcontroller vddl 0 clk start cmp code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done cal_ctrl_cosim

* Amplifier stand-in
* Code c raises outp - outn by one step a code.
bcode code_value 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / {vlogic}
boutp outp 0 v={common_mode} + 0.5 * {step_volts} * (v(code_value) - {balance})
boutn outn 0 v={common_mode} - 0.5 * {step_volts} * (v(code_value) - {balance})

* Swapped comparator inputs
bplus compare_plus 0 v=v(swap) > {vlogic/2} ? v(outn) : v(outp)
bminus compare_minus 0 v=v(swap) > {vlogic/2} ? v(outp) : v(outn)

* Comparator with offset
* Latch the decision on the rising edge of cmp_clk and hold it between clocks.
adecide [%vd(compare_plus compare_minus)] [decision] decision_bridge
.model decision_bridge adc_bridge in_low={-offset*step_volts} in_high={-offset*step_volts}
aclock [cmp_clk] [cmp_clk_d] clock_bridge
.model clock_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2}
alatch decision cmp_clk_d null null latched null comparator_latch
.model comparator_latch d_dff
aresult [latched] [cmp] result_bridge
.model result_bridge dac_bridge out_low=0 out_high={vlogic} t_rise=200p t_fall=200p

.control
save v(clk) v(start) v(done) v(vddl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 3u

* Cycles from the start edge to done
* Take done at 80% of the swing, because its bridge shows the unknown
* power-up state at half the swing.
let half = v(vddl)[0] / 2
let high = v(vddl)[0] * 0.8
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&high rise=1
meas tran first_clock when v(clk)=$&half rise=1
meas tran second_clock when v(clk)=$&half rise=2
let period = second_clock - first_clock
let cycles = floor((done_time - first_clock) / period) - floor((start_time - first_clock) / period)
echo "cycles = $&cycles"

* Final code
let last = length(v(done)) - 1
let code_final = 0
let weight = 1
foreach node code0 code1 code2 code3 code4 code5
  let bit_value = v($node)[last] gt half
  let code_final = code_final + weight * bit_value
  let weight = weight * 2
end
echo "code_final = $&code_final"
.endc

.end
