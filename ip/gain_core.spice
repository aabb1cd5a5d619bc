* Compensated two-stage gain core
.subckt gain_core vcc gnd inp inn ap an outp outn rp rn vbn vbc vbpf vclamp

* Every HBT unit runs with self-heating off. A unit dissipates about 55 uW and
* warms by about 0.6 K, while its thermal node stops ngspice's operating point
* at -20 C and in some mismatch samples.

* Every unit runs at 62.5 uA, where the npn13G2 unit characteristics table gives
* VBE 0.777 V, beta 797, fT 66 GHz and rbb' plus re of 124 ohm at 27 C, so the
* 20 units of an S1 side present 6.2 ohm.

* First pair S1
XQ1_01 an inp e1 gnd npn13G2 selft=0    $ 20 units a side, 62.5 uA each, low rbb'
XQ1_02 an inp e1 gnd npn13G2 selft=0
XQ1_03 an inp e1 gnd npn13G2 selft=0
XQ1_04 an inp e1 gnd npn13G2 selft=0
XQ1_05 an inp e1 gnd npn13G2 selft=0
XQ1_06 an inp e1 gnd npn13G2 selft=0
XQ1_07 an inp e1 gnd npn13G2 selft=0
XQ1_08 an inp e1 gnd npn13G2 selft=0
XQ1_09 an inp e1 gnd npn13G2 selft=0
XQ1_10 an inp e1 gnd npn13G2 selft=0
XQ1_11 an inp e1 gnd npn13G2 selft=0
XQ1_12 an inp e1 gnd npn13G2 selft=0
XQ1_13 an inp e1 gnd npn13G2 selft=0
XQ1_14 an inp e1 gnd npn13G2 selft=0
XQ1_15 an inp e1 gnd npn13G2 selft=0
XQ1_16 an inp e1 gnd npn13G2 selft=0
XQ1_17 an inp e1 gnd npn13G2 selft=0
XQ1_18 an inp e1 gnd npn13G2 selft=0
XQ1_19 an inp e1 gnd npn13G2 selft=0
XQ1_20 an inp e1 gnd npn13G2 selft=0
XQ2_01 ap inn e1 gnd npn13G2 selft=0    $ mirror of Q1
XQ2_02 ap inn e1 gnd npn13G2 selft=0
XQ2_03 ap inn e1 gnd npn13G2 selft=0
XQ2_04 ap inn e1 gnd npn13G2 selft=0
XQ2_05 ap inn e1 gnd npn13G2 selft=0
XQ2_06 ap inn e1 gnd npn13G2 selft=0
XQ2_07 ap inn e1 gnd npn13G2 selft=0
XQ2_08 ap inn e1 gnd npn13G2 selft=0
XQ2_09 ap inn e1 gnd npn13G2 selft=0
XQ2_10 ap inn e1 gnd npn13G2 selft=0
XQ2_11 ap inn e1 gnd npn13G2 selft=0
XQ2_12 ap inn e1 gnd npn13G2 selft=0
XQ2_13 ap inn e1 gnd npn13G2 selft=0
XQ2_14 ap inn e1 gnd npn13G2 selft=0
XQ2_15 ap inn e1 gnd npn13G2 selft=0
XQ2_16 ap inn e1 gnd npn13G2 selft=0
XQ2_17 ap inn e1 gnd npn13G2 selft=0
XQ2_18 ap inn e1 gnd npn13G2 selft=0
XQ2_19 ap inn e1 gnd npn13G2 selft=0
XQ2_20 ap inn e1 gnd npn13G2 selft=0

* S1 diode loads
XD1_01 vcc vcc ap gnd npn13G2 selft=0   $ half the collector current at unit density
XD1_02 vcc vcc ap gnd npn13G2 selft=0
XD1_03 vcc vcc ap gnd npn13G2 selft=0
XD1_04 vcc vcc ap gnd npn13G2 selft=0
XD1_05 vcc vcc ap gnd npn13G2 selft=0
XD1_06 vcc vcc ap gnd npn13G2 selft=0
XD1_07 vcc vcc ap gnd npn13G2 selft=0
XD1_08 vcc vcc ap gnd npn13G2 selft=0
XD1_09 vcc vcc ap gnd npn13G2 selft=0
XD1_10 vcc vcc ap gnd npn13G2 selft=0
XD2_01 vcc vcc an gnd npn13G2 selft=0   $ mirror of D1
XD2_02 vcc vcc an gnd npn13G2 selft=0
XD2_03 vcc vcc an gnd npn13G2 selft=0
XD2_04 vcc vcc an gnd npn13G2 selft=0
XD2_05 vcc vcc an gnd npn13G2 selft=0
XD2_06 vcc vcc an gnd npn13G2 selft=0
XD2_07 vcc vcc an gnd npn13G2 selft=0
XD2_08 vcc vcc an gnd npn13G2 selft=0
XD2_09 vcc vcc an gnd npn13G2 selft=0
XD2_10 vcc vcc an gnd npn13G2 selft=0

* S1 bleeds
* Draw every bleed, DAC unit and bleed reference at L = 3 um. Each bleed sits at
* VSD = VD, which falls by 0.17 V from -20 to 105 C, while its reference is a
* diode at about 1.07 V. At L = 1.5 um the output conductance turned that into a
* gain drift of 0.64%, above the 0.5% stretch limit, and at 3 um it is 0.29%.
XMB1 ap vbpf vcc vcc sg13_hv_pmos w=726u l=3u ng=30      $ 0.454 mA, the DAC's mid-code share brings it to 0.622 mA
XMB2 an vbpf vcc vcc sg13_hv_pmos w=726u l=3u ng=30      $ L of 3 um, see below

* S1 cascode tail
XMT1 t1 vbn gnd gnd sg13_hv_nmos w=500u l=1.5u ng=50  $ 50 tail units of 50 uA
XMC1 e1 vbc t1 gnd sg13_hv_nmos w=500u l=0.5u ng=50   $ cascode at the unit density

* Second pair S2
XQ3_01 outn ap e2 gnd npn13G2 selft=0   $ 16 units a side, 1.0 mA
XQ3_02 outn ap e2 gnd npn13G2 selft=0
XQ3_03 outn ap e2 gnd npn13G2 selft=0
XQ3_04 outn ap e2 gnd npn13G2 selft=0
XQ3_05 outn ap e2 gnd npn13G2 selft=0
XQ3_06 outn ap e2 gnd npn13G2 selft=0
XQ3_07 outn ap e2 gnd npn13G2 selft=0
XQ3_08 outn ap e2 gnd npn13G2 selft=0
XQ3_09 outn ap e2 gnd npn13G2 selft=0
XQ3_10 outn ap e2 gnd npn13G2 selft=0
XQ3_11 outn ap e2 gnd npn13G2 selft=0
XQ3_12 outn ap e2 gnd npn13G2 selft=0
XQ3_13 outn ap e2 gnd npn13G2 selft=0
XQ3_14 outn ap e2 gnd npn13G2 selft=0
XQ3_15 outn ap e2 gnd npn13G2 selft=0
XQ3_16 outn ap e2 gnd npn13G2 selft=0
XQ4_01 outp an e2 gnd npn13G2 selft=0   $ mirror of Q3
XQ4_02 outp an e2 gnd npn13G2 selft=0
XQ4_03 outp an e2 gnd npn13G2 selft=0
XQ4_04 outp an e2 gnd npn13G2 selft=0
XQ4_05 outp an e2 gnd npn13G2 selft=0
XQ4_06 outp an e2 gnd npn13G2 selft=0
XQ4_07 outp an e2 gnd npn13G2 selft=0
XQ4_08 outp an e2 gnd npn13G2 selft=0
XQ4_09 outp an e2 gnd npn13G2 selft=0
XQ4_10 outp an e2 gnd npn13G2 selft=0
XQ4_11 outp an e2 gnd npn13G2 selft=0
XQ4_12 outp an e2 gnd npn13G2 selft=0
XQ4_13 outp an e2 gnd npn13G2 selft=0
XQ4_14 outp an e2 gnd npn13G2 selft=0
XQ4_15 outp an e2 gnd npn13G2 selft=0
XQ4_16 outp an e2 gnd npn13G2 selft=0

* S2 diode loads
XD3_01 vcc vcc outp gnd npn13G2 selft=0 $ 0.5 mA, unit density
XD3_02 vcc vcc outp gnd npn13G2 selft=0
XD3_03 vcc vcc outp gnd npn13G2 selft=0
XD3_04 vcc vcc outp gnd npn13G2 selft=0
XD3_05 vcc vcc outp gnd npn13G2 selft=0
XD3_06 vcc vcc outp gnd npn13G2 selft=0
XD3_07 vcc vcc outp gnd npn13G2 selft=0
XD3_08 vcc vcc outp gnd npn13G2 selft=0
XD4_01 vcc vcc outn gnd npn13G2 selft=0 $ mirror of D3
XD4_02 vcc vcc outn gnd npn13G2 selft=0
XD4_03 vcc vcc outn gnd npn13G2 selft=0
XD4_04 vcc vcc outn gnd npn13G2 selft=0
XD4_05 vcc vcc outn gnd npn13G2 selft=0
XD4_06 vcc vcc outn gnd npn13G2 selft=0
XD4_07 vcc vcc outn gnd npn13G2 selft=0
XD4_08 vcc vcc outn gnd npn13G2 selft=0

* S2 bleeds
XMB3 outp vbpf vcc vcc sg13_hv_pmos w=800u l=3u ng=40    $ 0.5 mA, ten bleed units
XMB4 outn vbpf vcc vcc sg13_hv_pmos w=800u l=3u ng=40

* S2 cascode tail
XMT2 t2 vbn gnd gnd sg13_hv_nmos w=400u l=1.5u ng=40  $ 2.0 mA
XMC2 e2 vbc t2 gnd sg13_hv_nmos w=400u l=0.5u ng=40

* Dummy D, a quarter of S2
XQ5_01 dcp ap e3 gnd npn13G2 selft=0    $ 4 units, same density as S2
XQ5_02 dcp ap e3 gnd npn13G2 selft=0
XQ5_03 dcp ap e3 gnd npn13G2 selft=0
XQ5_04 dcp ap e3 gnd npn13G2 selft=0
XQ6_01 dcn an e3 gnd npn13G2 selft=0    $ mirror of Q5
XQ6_02 dcn an e3 gnd npn13G2 selft=0
XQ6_03 dcn an e3 gnd npn13G2 selft=0
XQ6_04 dcn an e3 gnd npn13G2 selft=0
XMT3 t3 vbn gnd gnd sg13_hv_nmos w=100u l=1.5u ng=10  $ 0.5 mA
XMC3 e3 vbc t3 gnd sg13_hv_nmos w=100u l=0.5u ng=10

* Sense transistors
XQ7_01 vcc sbp dcp gnd npn13G2 selft=0  $ carries the dummy's collector current
XQ7_02 vcc sbp dcp gnd npn13G2 selft=0
XQ7_03 vcc sbp dcp gnd npn13G2 selft=0
XQ7_04 vcc sbp dcp gnd npn13G2 selft=0
XQ8_01 vcc sbn dcn gnd npn13G2 selft=0  $ mirror of Q7
XQ8_02 vcc sbn dcn gnd npn13G2 selft=0
XQ8_03 vcc sbn dcn gnd npn13G2 selft=0
XQ8_04 vcc sbn dcn gnd npn13G2 selft=0

* Shifted-diode mirror inputs
* Shift each mirror input with a wide PMOS diode of the same length, so that the
* sense base sits the difference of two PMOS gate voltages below vcc. The
* thresholds cancel and the difference rises with temperature, while VD falls.
XMI1 sbp gp vcc vcc sg13_hv_pmos w=4u l=1u ng=2  $ 2.4 uA, VSD 0.18 to 0.3 V
XMI2 sbn gn vcc vcc sg13_hv_pmos w=4u l=1u ng=2
XMS1 gp gp sbp sbp sg13_hv_pmos w=80u l=1u ng=8  $ 20 times wider, weak inversion, own well at its source
XMS2 gn gn sbn sbn sg13_hv_pmos w=80u l=1u ng=8
XMZ1 gp vbn gnd gnd sg13_hv_nmos w=2u l=6u ng=2  $ 2.2 uA shift current, three times the largest sense base current
XMZ2 gn vbn gnd gnd sg13_hv_nmos w=2u l=6u ng=2

* Sense base hold
* Hold each sense base to vcc with 2 pF, so that it stays up while the shift
* current slews the mirror gates after a bias step or during the supply ramp.
* Without it the sense VCE reached 1.67 V when the filter bypass closed. The
* capacitor scales with the shift current, so that the slew stays the same.
XMH1 sbp vcc sbp sbp sg13_hv_pmos w=80u l=10u ng=8 $ accumulation capacitor in the shift diode's well, 4 pF
XMH2 sbn vcc sbn sbn sg13_hv_pmos w=80u l=10u ng=8

* Return mirrors
* Each mirror returns five times the input current, so five shift sinks take
* back the part that is shift current.
XMR1 rp gp vcc vcc sg13_hv_pmos w=20u l=1u ng=10  $ ratio (16 + 4) / 4 covers S2 and D
XMR2 rn gn vcc vcc sg13_hv_pmos w=20u l=1u ng=10
XMY1 rp vbn gnd gnd sg13_hv_nmos w=10u l=6u ng=10  $ five shift sinks
XMY2 rn vbn gnd gnd sg13_hv_nmos w=10u l=6u ng=10

* Overload clamps
XMK1 gnd vclamp ap vcc sg13_hv_pmos w=80u l=0.5u ng=8  $ sinks up to 0.8 mA of bleed and DAC once the diode is cut off
XMK2 gnd vclamp an vcc sg13_hv_pmos w=80u l=0.5u ng=8
XMK3 gnd vclamp outp vcc sg13_hv_pmos w=80u l=0.5u ng=8  $ sinks the 0.5 mA bleed
XMK4 gnd vclamp outn vcc sg13_hv_pmos w=80u l=0.5u ng=8

.ends gain_core
