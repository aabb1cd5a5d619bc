* Preamplifier bias
.subckt bias vcc gnd vbn vbnf vbc vbp vbpf vclamp fast fast_n

* Reference diode
* The reference current enters at vbn, which is also the tails' gate.
XMN0 vbn vbn gnd gnd sg13_hv_nmos w=40u l=6u         $ tail unit density, large for low flicker noise

* Cascode gate
* Derive vbc from vbn alone through a plain PMOS mirror, so that no branch biases itself.
XMN3 p3 vbn gnd gnd sg13_hv_nmos w=10u l=1.5u
XMP3 p3 p3 vcc vcc sg13_hv_pmos w=40u l=1.5u
XMP2 vbc p3 vcc vcc sg13_hv_pmos w=40u l=1.5u
XMN2 vbc vbc gnd gnd sg13_hv_nmos w=1.6u l=1.5u      $ one sixth of a unit sets VDS of the tails

* Bleed reference
* Size the reference at twelve units on each side, because its mismatch sets
* the bleed-to-tail ratio of both stages and moves the gain twice as much.
XMC1 vbp vbc n1 gnd sg13_hv_nmos w=120u l=0.5u ng=12
XMN1 n1 vbn gnd gnd sg13_hv_nmos w=120u l=1.5u ng=12   $ twelve tail units, 0.6 mA
XMP1 vbp vbp vcc vcc sg13_hv_pmos w=958.08u l=3u ng=12 $ twelve bleed units at VSG near 1.07 V, 0.2% narrower to centre the gain

* DAC bias filter
XRF1 vbp vbpf gnd rhigh w=0.5u l=1360u               $ about 4 Mohm, its own noise falls as 1 / sqrt(R)
XCF1 vbpf vcc cap_cmim w=80u l=80u                   $ to vcc so that supply ripple moves gate and source together
XCF2 vbpf vcc cap_cmim w=80u l=80u                   $ 19 pF in all, corner near 2 kHz
XMF1 vbpf fast_n vbp vcc sg13_hv_pmos w=6u l=0.5u     $ bypass while the shunt is closed, small for little charge injection

* Tail bias filter
* Filter the tails' gate too, because a trimmed part turns common tail noise
* into a differential signal through its unequal diode loads.
XRN1 vbn vbnf gnd rhigh w=0.5u l=1360u               $ about 4 Mohm
XCN1 vbnf gnd cap_cmim w=80u l=80u                   $ 19 pF in all, corner near 2 kHz
XCN2 vbnf gnd cap_cmim w=80u l=80u
XMN9 vbnf fast vbn gnd sg13_hv_nmos w=2u l=0.6u      $ bypass while the shunt is closed

* Clamp reference
XQK1 vcc vcc x1 gnd npn13G2 selft=0                         $ one load unit at 62.5 uA gives vcc - VD
XMK0 x1 vbn gnd gnd sg13_hv_nmos w=12u l=1.5u        $ 60 uA of the unit current
XMK1 vclamp vclamp x1 vcc sg13_hv_pmos w=200u l=0.5u ng=20 $ two and a half clamps, so each clamp leaks about 0.8 uA
XMK2 vclamp vbn gnd gnd sg13_hv_nmos w=0.5u l=3u     $ 1.4 uA, 0.14% of a diode current in each clamp

.ends bias
