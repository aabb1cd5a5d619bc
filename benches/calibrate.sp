Power-up calibration of the whole circuit

* Sensor EMF during calibration
* Apply +2.5 mV during the first calibration and -2.5 mV during the restart, so
* that a weak shunt would trim the sensor signal in as offset. Remove it before
* each offset reading, then step it by +-1 mV for the gain.
Vemf emf 0 pwl(0 2.5m 6u 2.5m 6.1u 0 6.6u 0 6.61u 1m 6.95u 1m 6.96u -1m 7.3u -1m 7.31u 0
+ 7.35u 0 7.45u -2.5m 10.5u -2.5m 10.6u 0)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulses
* The first spans three clock edges, the restart after done is 20 ns wide.
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0
+ 8.02u 0 8.021u {vlogic} 8.04u {vlogic} 8.041u 0)

.include benches/include/whole.spice

.control
save v(outp) v(outn) v(clk) v(start) v(done) v(cmp_clk) v(shunt) v(vddl)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(inp) v(inn) v(cmp) v(swap)
tran 1n 11.1u 0 5n

let last = length(v(vddl)) - 1
let half = v(vddl)[last] / 2
let high = v(vddl)[last] * 0.8
let output = v(outp) - v(outn)

* Cycles from the first start edge to done
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&high rise=1
meas tran first_clock when v(clk)=$&half rise=1
let period = 100n
let cycles = floor((done_time - first_clock) / period) - floor((start_time - first_clock) / period)
echo "cycles = $&cycles"

* Gain after calibration from the 1 mV steps
meas tran output_up avg output from=6.8u to=6.95u
meas tran output_down avg output from=7.15u to=7.3u
let gain_cal = (output_up - output_down) / 2m
echo "gain_cal = $&gain_cal"

* Offset before trim at the first trial code, 32
meas tran first_decision when v(cmp_clk)=$&high rise=1
let before = first_decision - 2n
meas tran output_mid find output at=$&before
let input = v(inp) - v(inn)
meas tran shunt_residual find input at=$&before
let offset_pre_mv = abs(output_mid / gain_cal) * 1000
echo "offset_pre_mv = $&offset_pre_mv"
let shunt_residual_uv = shunt_residual * 1e6
echo "shunt_residual_uv = $&shunt_residual_uv"

* Offset after each calibration, with the EMF removed
meas tran output_post avg output from=6.3u to=6.55u
meas tran output_post_restart avg output from=10.8u to=11.05u
let offset_first_mv = abs(output_post / gain_cal) * 1000
let offset_restart_mv = abs(output_post_restart / gain_cal) * 1000
let offset_post_mv = max(offset_first_mv, offset_restart_mv)
echo "offset_first_mv = $&offset_first_mv"
echo "offset_restart_mv = $&offset_restart_mv"
echo "offset_post_mv = $&offset_post_mv"

* Done after the restart
* Done must read low from the restart's edge until the new run ends.
meas tran restart_time when v(start)=$&half rise=2
let early = restart_time + 60n
meas tran done_early find v(done) at=$&early
let done_after_restart = done_early gt half
echo "done_after_restart = $&done_after_restart"
meas tran done_restart when v(done)=$&high rise=2
let cycles_restart = floor((done_restart - first_clock) / period) - floor((restart_time - first_clock) / period)
echo "cycles_restart = $&cycles_restart"

* Trace for the search figures
* Write the code as a number, so that the post script reads each decision's code.
let code_value = 0 * v(code0)
let weight = 1
foreach node code0 code1 code2 code3 code4 code5
  let code_value = code_value + weight * (v($node) gt half)
  let weight = weight * 2
end
wrdata calibrate_trace.txt output code_value v(cmp_clk) v(cmp) v(swap)
.endc
.end
