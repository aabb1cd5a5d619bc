Input-referred noise at the calibrated code

* Sensor source, 50 ohm a leg, with the source resistors noiseless
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 1
Rsrcp srcp inp 50 noisy=0
Rsrcn cm inn 50 noisy=0

.include benches/include/static.spice

.control
* Find the trim as the controller does
* Read the output at codes 16 and 48 and take the zero between them, since the
* trim is linear to a small part of an LSB. The straight search then ends at the
* code below the zero, the second search with its half-LSB shift at the code
* below the zero plus one half, and the controller applies their rounded average.
* Change the code parameter rather than the sources, so that the node guesses
* of the level shifters follow it.
let output_at = vector(2)
let drop_at = vector(2)
let index = 0
foreach trial 16 48
  alterparam code = $trial
  reset
  op
  let output_at[index] = v(outp) - v(outn)
  let drop_at[index] = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
  destroy all
  let index = index + 1
end
let zero = 16 - output_at[0] * 32 / (output_at[1] - output_at[0])
let first = floor(zero)
let second = floor(zero + 0.5)
let code_trim = floor((first + second + 1) / 2)
let code_trim = min(max(code_trim, 0), 63)
echo "zero_code = $&zero"
echo "code_trim = $&code_trim"

* Measure the noise there and the offset left
alterparam code = $&code_trim
reset
noise v(outp,outn) vsigp lin 1 100k 100k 1
let en_trim_nv = inoise_spectrum * 1e9
echo "en_trim_nv = $&en_trim_nv"
setplot op1
let offset_trim_mv = (v(outp) - v(outn)) / 4 * 1000
echo "offset_trim_mv = $&offset_trim_mv"

* Check every operating point
let drop = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
let filter_drop_uv = max(drop, max(drop_at[0], drop_at[1]))
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
