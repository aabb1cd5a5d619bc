Calibration under sensor EMF, then a restart after done

* Sensor EMF during calibration
* Apply +2.5 mV during the first calibration and -2.5 mV during the restart, so
* that a weak shunt would trim the sensor signal in as offset. Remove it before
* each offset reading, and step it by +-1 mV in between for the gain.
Vemf emf 0 pwl(0 2.5m 5.7u 2.5m 5.72u 0 5.95u 0 5.96u 1m 6.11u 1m 6.12u -1m 6.27u -1m 6.29u -2.5m
+ 9.0u -2.5m 9.02u 0)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulses
* The first starts 1.02 us after the supplies are valid and spans three clock
* edges. The restart after done is 20 ns wide.
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0
+ 6.32u 0 6.321u {vlogic} 6.34u {vlogic} 6.341u 0)

* Clock until three cycles after the restart's done
.param clock_cycles=93

* Controller outputs before the first start
* Hold them low, as the calibrate bench does, since this bench measures the restart.
.param undefined_level=0

.include benches/include/whole.spice

.control
save v(outp) v(outn) v(clk) v(start) v(done) v(vddl) v(inp) v(inn) v(cmp_clk)

* Power-up at trtol=1, the rest at the default trtol=7
* Limit the step to 50 ns, the length of the gain windows.
stop when time > 2.2u
tran 1n 9.25u 0 50n
set xtrtol=7
delete all
resume

let last = length(v(vddl)) - 1
let half = v(vddl)[last] / 2
let high = v(vddl)[last] * 0.8
let output = v(outp) - v(outn)
let period = 100n
meas tran first_clock when v(clk)=$&half rise=1

* Cycles of the first calibration
* Look for each done only before its offset reading, so that a late done
* voids the run instead of reading the offset during a calibration.
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&high rise=1 to=5.7u
let cycles = floor((done_time - first_clock) / period) - floor((start_time - first_clock) / period)
echo "cycles = $&cycles"

* Sensor EMF left across the shunt at the first decision
meas tran first_decision when v(cmp_clk)=$&high rise=1
let before = first_decision - 2n
let input = v(inp) - v(inn)
meas tran shunt_residual find input at=$&before
let shunt_residual_uv = shunt_residual * 1e6
echo "shunt_residual_uv = $&shunt_residual_uv"

* Gain after the first calibration from the 1 mV steps
meas tran output_up avg output from=6.06u to=6.11u
meas tran output_down avg output from=6.22u to=6.27u
let gain_cal = (output_up - output_down) / 2m
echo "gain_cal = $&gain_cal"

* Done after the restart
* Done must read low from the restart's edge until the new run ends.
meas tran restart_time when v(start)=$&half rise=2
let early = restart_time + 60n
meas tran done_early find v(done) at=$&early
let done_after_restart = done_early gt half
echo "done_after_restart = $&done_after_restart"
meas tran done_restart when v(done)=$&high rise=2 to=9.0u
let cycles_restart = floor((done_restart - first_clock) / period) - floor((restart_time - first_clock) / period)
echo "cycles_restart = $&cycles_restart"

* Offset after each calibration, with the EMF removed
meas tran output_post avg output from=5.85u to=5.95u
meas tran output_post_restart avg output from=9.15u to=9.25u
let offset_first_mv = abs(output_post / gain_cal) * 1000
let offset_restart_mv = abs(output_post_restart / gain_cal) * 1000
let offset_post_mv = max(offset_first_mv, offset_restart_mv)
echo "offset_first_mv = $&offset_first_mv"
echo "offset_restart_mv = $&offset_restart_mv"
echo "offset_post_mv = $&offset_post_mv"
.endc
.end
