Whole circuit calibrates, then amplifies a 100 kHz tone

* Sensor EMF
* Hold +2.5 mV through calibration, then send 2.5 mV peak at 100 kHz,
* which gives 20 mVpp at the output, for the two periods that the fit reads.
Vhold emf tone pwl(0 2.5m 5.7u 2.5m 5.72u 0)
Vtone tone 0 sin(0 2.5m 100k 5.8u)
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
* so the comparator is clocked from the supply ramp on.
.param undefined_level={vlogic/2}

.include benches/include/whole.spice

.control
save v(outp) v(outn) v(emf) v(done) v(vddl)

* Power-up at trtol=1, the rest at the default trtol=7
* Limit the step to 50 ns, 200 points a period of the tone.
stop when time > 2.2u
tran 10n 25.8u 0 50n
set xtrtol=7
delete all
resume

let last = length(v(vddl)) - 1
let high = v(vddl)[last] * 0.8
meas tran done_time when v(done)=$&high rise=1 to=5.7u
let done_us = done_time * 1e6
echo "done_us = $&done_us"

* Tone record on an even step
let output = v(outp) - v(outn)
let input = v(emf)
linearize input output
wrdata chain_tone.txt input output
.endc
.end
