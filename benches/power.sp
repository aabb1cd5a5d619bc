Power of the whole circuit while amplifying after calibration

* Sensor EMF
* Calibrate at rest, then send 2.5 mV peak at 1 MHz.
Vtone emf 0 sin(0 2.5m 1meg 5.8u)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulse
* Start 1.02 us after the supplies are valid and span three clock edges.
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0)

* Clock until three cycles after done
.param clock_cycles=60

* Controller outputs before the first start
* Take them at mid-rail, which the comparator's level shifter reads as high,
* so the comparator is clocked from the supply ramp on and its stress is read.
.param undefined_level={vlogic/2}

.include benches/include/whole.spice

.control
save all i(vcc) i(vddl)

* Power-up at trtol=1, the rest at the default trtol=7
stop when time > 2.2u
tran 10n 6.8u 0 10n
set xtrtol=7
delete all
resume

* Keep every node at the simulator's own time points
* The stress check reads them for the largest VCE and MOS voltages, and a
* linearised record would miss the clock edges.
set filetype=binary
write power_up.raw

* Both supplies over one period of the tone
let supply_power = -(v(vcc) * i(vcc) + v(vddl) * i(vddl))
meas tran power_w avg supply_power from=5.8u to=6.8u
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"

* Done must be high through the window
let last = length(v(vddl)) - 1
let high = v(vddl)[last] * 0.8
meas tran done_low min v(done) from=5.8u to=6.8u
let calibrated = done_low gt high
echo "calibrated = $&calibrated"
.endc
.end
