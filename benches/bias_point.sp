Operating point of the preamplifier

* Sensor source at rest, 50 ohm a leg
Vcm cm 0 {vdd-0.85}
Rsrcp cm inp 50
Rsrcn cm inn 50

.include benches/include/static.spice

.control
op
set filetype=ascii
write bias_point.raw

* Bias filters
* The filters carry no current at DC, so a leak on vbpf, such as a resistor on
* every node, shows as a drop across the 4 Mohm filter.
let vbp_minus_vbpf_uv = (v(xdut.vbp) - v(xdut.vbpf)) * 1e6
let vbn_minus_vbnf_uv = (v(iref) - v(xdut.vbnf)) * 1e6
let filter_drop_uv = max(abs(vbp_minus_vbpf_uv), abs(vbn_minus_vbnf_uv))
echo "vbp_minus_vbpf_uv = $&vbp_minus_vbpf_uv"
echo "vbn_minus_vbnf_uv = $&vbn_minus_vbnf_uv"
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
