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
Vreturnp rp ap 0
Vreturnn rn an 0
Cloadp outp 0 1p
Cloadn outn 0 1p

* Differential test current into the summing nodes
* The mirror outputs are current sources, so the loop gain is the returned
* current over the total that reaches the nodes, T = ir / (it + ir).
Itestp 0 ap dc 0 ac 1
Itestn 0 an dc 0 ac -1

.nodeset v(ap)={vdd-0.78} v(an)={vdd-0.78} v(outp)={vdd-0.78} v(outn)={vdd-0.78}
.nodeset v(inp)={vdd-0.85} v(inn)={vdd-0.85} v(iref)=1.0
.nodeset v(xfixture.xcore.e1)={vdd-1.63} v(xfixture.xcore.e2)={vdd-1.56} v(xfixture.xcore.e3)={vdd-1.56}
.nodeset v(xfixture.xcore.t1)=0.6 v(xfixture.xcore.t2)=0.6 v(xfixture.xcore.t3)=0.6
.nodeset v(xfixture.xcore.dcp)={vdd-1.09} v(xfixture.xcore.dcn)={vdd-1.09}
.nodeset v(xfixture.xcore.sbp)={vdd-0.31} v(xfixture.xcore.sbn)={vdd-0.31}
.nodeset v(xfixture.xcore.gp)={vdd-1.33} v(xfixture.xcore.gn)={vdd-1.33}
.nodeset v(xfixture.vbnf)=1.0 v(xfixture.vbc)=1.56 v(xfixture.vbp)={vdd-1.0} v(xfixture.vbpf)={vdd-1.0}
.nodeset v(xfixture.xbias.p3)={vdd-1.0} v(xfixture.xbias.n1)=0.6
.nodeset v(xfixture.xbias.x1)={vdd-0.78} v(xfixture.vclamp)={vdd-1.4}

.control
ac dec 10 1k 10g
let returned = i(vreturnp) - i(vreturnn)
let loop_gain = returned / (2 + returned)
let loop_db = db(loop_gain)
meas ac peak_gain_db max loop_db
meas ac loop_100k_db find loop_db at=100k
echo "peak_gain_db = $&peak_gain_db"
.endc
.end
