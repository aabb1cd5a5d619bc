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

.control
save v(emf) v(outp1) v(outn1) v(outp2) v(outn2) i(vreturnp) i(vreturnn)
option method=gear reltol=1e-4
tran 10n 30u 0 10n

* Current returned to ap over the last two periods
* Read only the mirror's own current, because the extraction renames the
* HBTs whose base currents it covers.
let returned = i(vreturnp) * 1e6
meas tran returned_max_ua max returned from=10u to=30u
meas tran returned_min_ua min returned from=10u to=30u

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
