Distortion at 100 kHz and 20 mVpp output

* Sensor source, 50 ohm a leg, 2.5 mV peak differential for 20 mVpp at the output
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 sin(0 1.25m 100k)
Vsign srcn cm dc 0 sin(0 -1.25m 100k)
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.include benches/include/static.spice
.option method=gear reltol=1e-4

.control
save v(outp) v(outn)
tran 10n 40u 0 10n

* Keep the last three periods on an even step
let output = v(outp) - v(outn)
meas tran output_pp pp output from=10u to=40u
let output_mvpp = output_pp * 1000
echo "output_mvpp = $&output_mvpp"
linearize output
wrdata thd_100k.txt output
.endc
.end
