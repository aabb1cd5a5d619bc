Differential gain at 100 kHz

* Sensor source, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Vsigp srcp cm dc 0 ac 0.5
Vsign srcn cm dc 0 ac 0.5 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.include benches/include/static.spice

.control
save v(outp) v(outn) i(vcc) v(iref) v(xdut.vbnf) v(xdut.vbp) v(xdut.vbpf)
ac dec 20 1k 10g

* Operating point of the sweep
setplot op1
let supply_ma = -i(vcc) * 1000
let filter_drop_uv = max(abs(v(xdut.vbp) - v(xdut.vbpf)), abs(v(iref) - v(xdut.vbnf))) * 1e6
echo "supply_ma = $&supply_ma"
echo "filter_drop_uv = $&filter_drop_uv"
setplot ac1
let gain = v(outp) - v(outn)
meas ac gain_100k find vm(gain) at=100k
let target = db(gain_100k) - 3
meas ac bandwidth when vdb(gain)=$&target fall=1
let bandwidth_mhz = bandwidth / 1e6
echo "gain_100k = $&gain_100k"
echo "bandwidth_mhz = $&bandwidth_mhz"

* Sweep for the datasheet
wrdata gain_sweep.txt vm(gain)
.endc
.end
