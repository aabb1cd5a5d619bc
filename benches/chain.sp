Whole circuit calibrates, then amplifies a 100 kHz tone

* Sensor EMF
* Hold +2.5 mV through calibration, then send 2.5 mV peak at 100 kHz,
* which gives 20 mVpp at the output.
Vhold emf tone pwl(0 2.5m 6u 2.5m 6.1u 0)
Vtone tone 0 sin(0 2.5m 100k 6.2u)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Start pulse spanning three clock edges
Vstart start 0 pwl(0 0 3.02u 0 3.021u {vlogic} 3.32u {vlogic} 3.321u 0)

.include benches/include/whole.spice

.control
save v(outp) v(outn) v(emf) v(done) v(vddl) v(start)
tran 2n 36.2u 0 5n

let last = length(v(vddl)) - 1
let high = v(vddl)[last] * 0.8
meas tran done_time when v(done)=$&high rise=1
let done_us = done_time * 1e6
echo "done_us = $&done_us"

* Keep the last two periods for the tone fit
let output = v(outp) - v(outn)
let input = v(emf)
linearize input output
wrdata chain_tone.txt input output
.endc
.end
