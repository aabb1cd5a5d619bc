Base current returned to the first stage at large swing

* Supplies
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref1 vcc iref1 50u
Iref2 vcc iref2 50u

* Sensor EMF, 10 mV peak at 100 kHz for 80 mVpp at the output, four times the rated swing
Vcm cm 0 {vdd-0.85}
Vemf emf 0 sin(0 10m 100k)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5

* Core with its return mirrors
.include benches/include/core_fixture.spice
Rsrcp1 srcp inp1 50
Rsrcn1 srcn inn1 50
Xwith vcc vddl iref1 inp1 inn1 outp1 outn1 ap1 an1 rp1 rn1 core_fixture
Vreturnp rp1 ap1 0
Vreturnn rn1 an1 0
Cloadp1 outp1 0 1p
Cloadn1 outn1 0 1p

* Same core with the mirror outputs sent to vcc
* A mirror output at vcc has no drain voltage and returns nothing.
Rsrcp2 srcp inp2 50
Rsrcn2 srcn inn2 50
Xwithout vcc vddl iref2 inp2 inn2 outp2 outn2 ap2 an2 vcc vcc core_fixture
Cloadp2 outp2 0 1p
Cloadn2 outn2 0 1p

.nodeset v(ap1)={vdd-0.78} v(an1)={vdd-0.78} v(outp1)={vdd-0.78} v(outn1)={vdd-0.78}
.nodeset v(ap2)={vdd-0.78} v(an2)={vdd-0.78} v(outp2)={vdd-0.78} v(outn2)={vdd-0.78}
.nodeset v(inp1)={vdd-0.85} v(inn1)={vdd-0.85} v(inp2)={vdd-0.85} v(inn2)={vdd-0.85}
.nodeset v(iref1)=1.0 v(iref2)=1.0
.nodeset v(xwith.xcore.e1)={vdd-1.63} v(xwith.xcore.e2)={vdd-1.56} v(xwith.xcore.e3)={vdd-1.56}
.nodeset v(xwithout.xcore.e1)={vdd-1.63} v(xwithout.xcore.e2)={vdd-1.56} v(xwithout.xcore.e3)={vdd-1.56}
.nodeset v(xwith.xcore.dcp)={vdd-1.09} v(xwith.xcore.dcn)={vdd-1.09} v(xwith.xcore.sbp)={vdd-0.31} v(xwith.xcore.sbn)={vdd-0.31}
.nodeset v(xwithout.xcore.dcp)={vdd-1.09} v(xwithout.xcore.dcn)={vdd-1.09} v(xwithout.xcore.sbp)={vdd-0.31} v(xwithout.xcore.sbn)={vdd-0.31}
.nodeset v(xwith.xcore.gp)={vdd-1.33} v(xwith.xcore.gn)={vdd-1.33} v(xwithout.xcore.gp)={vdd-1.33} v(xwithout.xcore.gn)={vdd-1.33}
.nodeset v(xwith.vbnf)=1.0 v(xwith.vbc)=1.56 v(xwith.vbp)={vdd-1.0} v(xwith.vbpf)={vdd-1.0}
.nodeset v(xwithout.vbnf)=1.0 v(xwithout.vbc)=1.56 v(xwithout.vbp)={vdd-1.0} v(xwithout.vbpf)={vdd-1.0}
.nodeset v(xwith.xbias.x1)={vdd-0.78} v(xwith.vclamp)={vdd-1.4} v(xwithout.xbias.x1)={vdd-0.78} v(xwithout.vclamp)={vdd-1.4}

.control
save v(emf) v(outp1) v(outn1) v(outp2) v(outn2) i(vreturnp) i(vreturnn)
+ @q.xwith.xcore.xq3_01.qnpn13g2[ib] @q.xwith.xcore.xq5_01.qnpn13g2[ib]
+ @q.xwithout.xcore.xq3_01.qnpn13g2[ib] @q.xwithout.xcore.xq5_01.qnpn13g2[ib]
option method=gear reltol=1e-4
tran 10n 30u 0 10n

* Base current that ap draws, eight S2 units and two dummy units
let drawn_with = 8 * @q.xwith.xcore.xq3_01.qnpn13g2[ib] + 2 * @q.xwith.xcore.xq5_01.qnpn13g2[ib]
let drawn_without = 8 * @q.xwithout.xcore.xq3_01.qnpn13g2[ib] + 2 * @q.xwithout.xcore.xq5_01.qnpn13g2[ib]
let lost_with = (drawn_with - i(vreturnp)) * 1e6
let lost_without = drawn_without * 1e6
let returned = i(vreturnp) * 1e6

* Judge the last two periods
meas tran lost_with_max_ua max lost_with from=10u to=30u
meas tran lost_with_min_ua min lost_with from=10u to=30u
meas tran lost_without_max_ua max lost_without from=10u to=30u
meas tran lost_without_min_ua min lost_without from=10u to=30u
meas tran returned_max_ua max returned from=10u to=30u

* Gain at this swing
let output_with = v(outp1) - v(outn1)
let output_without = v(outp2) - v(outn2)
meas tran input_pp pp v(emf) from=10u to=30u
meas tran with_pp pp output_with from=10u to=30u
meas tran without_pp pp output_without from=10u to=30u
let gain_with = with_pp / input_pp
let gain_without = without_pp / input_pp
echo "gain_with = $&gain_with"
echo "gain_without = $&gain_without"
.endc
.end
