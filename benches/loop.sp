Loop gain of the base-current compensation

* Supplies
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref vcc iref 50u

* Sensor source at rest, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Rsrcp cm inp 50
Rsrcn cm inn 50

* Core with its return currents measured
.include benches/include/core_fixture.spice
Xfixture vcc vddl iref inp inn outp outn ap an rp rn core_fixture
.include benches/include/core_fixture_start.spice
Vreturnp rp ap 0
Vreturnn rn an 0
Cloadp outp 0 1p
Cloadn outn 0 1p

* Differential test current into the summing nodes
* The mirror outputs are current sources, so the loop gain is the returned
* current over the total that reaches the nodes, T = ir / (it + ir).
Itestp 0 ap dc 0 ac 1
Itestn 0 an dc 0 ac -1

.control
ac dec 10 1k 10g
let returned = i(vreturnp) - i(vreturnn)
let loop_gain = returned / (2 + returned)
let loop_db = db(loop_gain)
meas ac peak_gain_db max loop_db
meas ac loop_100k_db find loop_db at=100k
echo "peak_gain_db = $&peak_gain_db"

* Check the operating point
setplot op1
let filter_drop_uv = max(abs(v(xfixture.vbp) - v(xfixture.vbpf)), abs(v(iref) - v(xfixture.vbnf))) * 1e6
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
