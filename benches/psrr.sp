Supply rejection at 1 MHz

* Sensor source, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 0.5
Vsign srcn cm dc 0 ac 0.5 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.include benches/include/static.spice

.control
* Differential gain
ac lin 1 1meg 1meg
let signal_gain = mag(v(outp) - v(outn))

* Gain from the 3.3 V supply
alter vsigp acmag=0
alter vsign acmag=0
alter vcc acmag=1
ac lin 1 1meg 1meg
let supply_gain = mag(v(outp) - v(outn))

let psrr = ac1.signal_gain / ac2.supply_gain
let psrr_1m_db = 20 * log10(psrr)
echo "psrr_1m_db = $&psrr_1m_db"

* Check both operating points
foreach plot op1 op2
  setplot $plot
  let drop = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
end
let filter_drop_uv = max(op1.drop, op2.drop)
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
