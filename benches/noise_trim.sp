Input-referred noise at the calibrated code

* Sensor source, 50 ohm a leg, with the source resistors noiseless
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 1
Rsrcp srcp inp 50 noisy=0
Rsrcn cm inn 50 noisy=0

.include benches/include/static.spice

.control
* Search the trim as the controller does
* Run both searches with an ideal comparator, the second with the swap set so
* that the half unit moves, and apply the rounded average.
let found = vector(2)
let pass = 0
while pass < 2
  alterparam swap_level = $&pass
  let code_value = 0
  let bit_value = 32
  while bit_value >= 1
    let trial = code_value + bit_value
    alterparam code = $&trial
    reset
    op
    let output = v(outp) - v(outn)
    if output < 0
      let code_value = trial
    end
    destroy all
    let bit_value = bit_value / 2
  end
  let found[pass] = code_value
  echo "search $&pass ends at code $&code_value"
  let pass = pass + 1
end
let code_trim = floor((found[0] + found[1] + 1) / 2)
echo "code_trim = $&code_trim"

* Measure the offset left and the noise there
alterparam swap_level = 0
alterparam code = $&code_trim
reset
op
let offset_trim_mv = (v(outp) - v(outn)) / 4 * 1000
echo "offset_trim_mv = $&offset_trim_mv"
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_trim_nv = inoise_spectrum * 1e9
echo "en_trim_nv = $&en_trim_nv"
.endc
.end
