Input-referred noise at 100 kHz

* Sensor source, 50 ohm a leg
* The source resistors are noiseless, because the figure excludes their own noise.
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 1
Rsrcp srcp inp 50 noisy=0
Rsrcn cm inn 50 noisy=0

.include benches/include/static.spice

.control
* Sweep at mid-code
* The 21st point of a sweep at ten points a decade from 1 kHz is 100 kHz.
* Print the figure only when the sweep has that point, so that a changed
* sweep leaves the row unmeasured rather than wrong.
noise v(outp,outn) vsigp dec 10 1k 10g
setplot noise1
wrdata noise_sweep.txt inoise_spectrum
if abs(frequency[20] - 100k) < 1
  let en_100k_nv = inoise_spectrum[20] * 1e9
  echo "en_100k_nv = $&en_100k_nv"
end

* Measure at both ends of the trim
alterparam code = 0
reset
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_code0_nv = inoise_spectrum * 1e9
echo "en_code0_nv = $&en_code0_nv"

alterparam code = 63
reset
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_code63_nv = inoise_spectrum * 1e9
echo "en_code63_nv = $&en_code63_nv"

* Check every operating point
foreach plot op1 op2 op3
  setplot $plot
  let drop = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
end
let filter_drop_uv = max(op1.drop, max(op2.drop, op3.drop))
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
