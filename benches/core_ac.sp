Gain of the gain core at 100 kHz

* Sensor source, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 0.5
Vsign srcn cm dc 0 ac 0.5 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Supplies and reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref vcc iref 50u

* Core with its bias, shunt and trim at mid-code
* Take every block but the core from its schematic with its wire loads, because only the core is drawn.
.include build/loaded/bias.spice
.include build/loaded/trim_dac.spice
.include build/loaded/shunt.spice
.include build/loaded/level_up.spice
.include benches/include/core_fixture.spice
Xfixture vcc vddl iref inp inn outp outn ap an ap an core_fixture
.include benches/include/core_fixture_start.spice
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
ac dec 20 1k 10g
let gain = v(outp) - v(outn)
meas ac gain_100k find vm(gain) at=100k
echo "gain_100k = $&gain_100k"

* Check the operating point
setplot op1
let filter_drop_uv = max(abs(v(xfixture.vbp) - v(xfixture.vbpf)), abs(v(iref) - v(xfixture.vbnf))) * 1e6
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
