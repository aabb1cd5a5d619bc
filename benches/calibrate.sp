Power-up calibration of the whole circuit

* Input
* Hold the sensor EMF at zero through the calibration and the offset reading,
* then step it to +1 mV and -1 mV for the gain.
Vemf emf 0 pwl(0 0 5.9u 0 5.91u 1m 6.25u 1m 6.26u -1m)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulse
* Start 1.02 us after the supplies are valid, the earliest start plus 20 ns,
* and span three clock edges.
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0)

* Clock until three cycles after done
.param clock_cycles=60

* Controller outputs before the first start
* Hold them low, one of the two states in which real flops power up. The
* comparator then idles until the search, which is all these runs measure.
* The power and chain benches take them at mid-rail, which clocks the
* comparator from the supply ramp on, and judge that state.
.param undefined_level=0

.include benches/include/whole.spice

.control
save v(outp) v(outn) v(clk) v(start) v(done) v(cmp_clk) v(vddl)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cmp) v(swap)

* Power-up at trtol=1, the rest at the default trtol=7
* Limit the step to 50 ns, a third of a gain window.
stop when time > 2.2u
tran 1n 6.6u 0 50n
set xtrtol=7
delete all
resume

let last = length(v(vddl)) - 1
let half = v(vddl)[last] / 2
let high = v(vddl)[last] * 0.8
let output = v(outp) - v(outn)

* Cycles from the start edge to done
* Look for done only before the offset reading, so that a late done voids the
* run instead of reading the offset during the calibration.
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&high rise=1 to=5.8u
meas tran first_clock when v(clk)=$&half rise=1
let period = 100n
let cycles = floor((done_time - first_clock) / period) - floor((start_time - first_clock) / period)
echo "cycles = $&cycles"

* Gain after calibration from the 1 mV steps
meas tran output_up avg output from=6.1u to=6.25u
meas tran output_down avg output from=6.45u to=6.6u
let gain_cal = (output_up - output_down) / 2m
echo "gain_cal = $&gain_cal"

* Offset before trim at the first trial code, 32
meas tran first_decision when v(cmp_clk)=$&high rise=1
let before = first_decision - 2n
meas tran output_mid find output at=$&before
let offset_pre_mv = abs(output_mid / gain_cal) * 1000
echo "offset_pre_mv = $&offset_pre_mv"

* Offset after calibration
meas tran output_post avg output from=5.8u to=5.9u
let offset_post_mv = abs(output_post / gain_cal) * 1000
echo "offset_post_mv = $&offset_post_mv"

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
