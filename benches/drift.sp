Gain drift from -20 to 105 C

* Sensor source, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 0.5
Vsign srcn cm dc 0 ac 0.5 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.include benches/include/static.spice

.control
* Gain at each end and at room temperature
option temp=-20
ac lin 1 100k 100k
let gain_cold = mag(v(outp) - v(outn))
option temp=27
ac lin 1 100k 100k
let gain_room = mag(v(outp) - v(outn))
option temp=105
ac lin 1 100k 100k
let gain_hot = mag(v(outp) - v(outn))

let cold = ac1.gain_cold
let room = ac2.gain_room
let hot = ac3.gain_hot
echo "gain_cold = $&cold"
echo "gain_room = $&room"
echo "gain_hot = $&hot"
let gain_drift_pct = abs(hot - cold) / room * 100
echo "gain_drift_pct = $&gain_drift_pct"

* Check every operating point
foreach plot op1 op2 op3
  setplot $plot
  let drop = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
end
let filter_drop_uv = max(op1.drop, max(op2.drop, op3.drop))
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
