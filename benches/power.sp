Power of the whole circuit while amplifying after calibration

* Sensor EMF
* Calibrate at rest, then send 2.5 mV peak at 1 MHz.
Vtone emf 0 sin(0 2.5m 1meg 6u)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulse spanning three clock edges
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0)

.include benches/include/whole.spice

.control
save all i(vcc) i(vddl)
tran 10n 8u 0 5n

* Keep every node each 10 ns from the supply ramp on
* The stress check reads them for the largest VCE during power-up.
set filetype=ascii
linearize
write power_up.raw
setplot tran1

* Both supplies over two periods of the tone
let supply_power = -(v(vcc) * i(vcc) + v(vddl) * i(vddl))
meas tran power_w avg supply_power from=6.0u to=8.0u
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"

* Done must be high through the window
let last = length(v(vddl)) - 1
let high = v(vddl)[last] * 0.8
meas tran done_low min v(done) from=6.0u to=8.0u
let calibrated = done_low gt high
echo "calibrated = $&calibrated"
.endc
.end
