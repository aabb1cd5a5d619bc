Input-referred noise at 100 kHz

* Sensor source, 50 ohm a leg
* The source resistors are noiseless, because the figure excludes their own noise.
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 1
Rsrcp srcp inp 50 noisy=0
Rsrcn cm inn 50 noisy=0

.include benches/include/static.spice

.control
* Measure at mid-code
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_100k_nv = noise1.inoise_spectrum * 1e9
echo "en_100k_nv = $&en_100k_nv"

* Measure at both ends of the trim
alterparam code=0
reset
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_code0_nv = noise2.inoise_spectrum * 1e9
echo "en_code0_nv = $&en_code0_nv"

alterparam code=63
reset
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_code63_nv = noise3.inoise_spectrum * 1e9
echo "en_code63_nv = $&en_code63_nv"

* Sweep at mid-code for the datasheet
alterparam code=32
reset
noise v(outp,outn) vsigp dec 10 1k 10g

* Write from the spectrum plot, because a swept .noise leaves its integrated plot current
wrdata noise_sweep.txt noise4.inoise_spectrum
.endc
.end
