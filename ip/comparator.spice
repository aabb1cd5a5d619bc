* StrongARM comparator with SR latch

.subckt comparator vcc gnd vbn clk inp inn q qn

* continuous preamplifier
* Keep a resistively loaded pair ahead of the latch, so that the latch's
* kicked-back charge lands on 20 kohm here and not on the amplifier's outputs.
XMpre_tail pre_tail vbn gnd gnd sg13_hv_nmos w=4u l=1.5u          ; 20 uA, two fifths of a tail unit
XMpre_inp pre_n inp pre_tail gnd sg13_hv_nmos w=60u l=1u ng=12    ; 60 um2 each, its offset cancels in the swapped search
XMpre_inn pre_p inn pre_tail gnd sg13_hv_nmos w=60u l=1u ng=12
XRpre_n vcc pre_n gnd rppd w=1u l=76u                              ; 20 kohm, gain near 6 and output 0.2 V below vcc
XRpre_p vcc pre_p gnd rppd w=1u l=76u

* tail and input pair
XMtail tail clk gnd gnd sg13_hv_nmos w=1u l=2u                   ; starves the pair to a small overdrive for gain before regeneration
XMinp drain_n pre_p tail gnd sg13_hv_nmos w=20u l=1u ng=4        ; 20 um2, its offset divided by the preamplifier's gain
XMinn drain_p pre_n tail gnd sg13_hv_nmos w=20u l=1u ng=4

* regenerative latch
XMlatch_nn out_n out_p drain_n gnd sg13_hv_nmos w=8u l=1u ng=2    ; 8 um2, its offset divided by the gain of the pair
XMlatch_np out_p out_n drain_p gnd sg13_hv_nmos w=8u l=1u ng=2
XMlatch_pn out_n out_p vcc vcc sg13_hv_pmos w=4u l=1u             ; 4 um2, its offset divided by the gain of the pair
XMlatch_pp out_p out_n vcc vcc sg13_hv_pmos w=4u l=1u

* precharge switches
XMpre_out_n out_n clk vcc vcc sg13_hv_pmos w=2u l=0.5u           ; resets the outputs within a few ns
XMpre_out_p out_p clk vcc vcc sg13_hv_pmos w=2u l=0.5u
XMpre_drain_n drain_n clk vcc vcc sg13_hv_pmos w=2u l=0.5u       ; clears the pair drains so no decision carries over
XMpre_drain_p drain_p clk vcc vcc sg13_hv_pmos w=2u l=0.5u

* output buffers
XMbuffer_np set out_n vcc vcc sg13_hv_pmos w=1u l=0.5u            ; same load on both outputs whatever the latch holds
XMbuffer_nn set out_n gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMbuffer_pp reset out_p vcc vcc sg13_hv_pmos w=1u l=0.5u
XMbuffer_pn reset out_p gnd gnd sg13_hv_nmos w=0.5u l=0.6u

* SR latch from two NOR gates
XMset_pa q_mid reset vcc vcc sg13_hv_pmos w=2u l=0.5u             ; series pair, twice the width
XMset_pb q qn q_mid vcc sg13_hv_pmos w=2u l=0.5u
XMset_na q reset gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMset_nb q qn gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMreset_pa qn_mid set vcc vcc sg13_hv_pmos w=2u l=0.5u
XMreset_pb qn q qn_mid vcc sg13_hv_pmos w=2u l=0.5u
XMreset_na qn set gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMreset_nb qn q gnd gnd sg13_hv_nmos w=0.5u l=0.6u

.ends comparator
