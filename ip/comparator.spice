* StrongARM comparator with SR latch

.subckt comparator vcc gnd vbn clk inp inn q qn

* continuous preamplifier
* Keep a resistively loaded pair ahead of the latch, so that the latch's
* kicked-back charge lands on 20 kohm here and not on the amplifier's outputs.
XMpre_tail pre_tail vbn gnd gnd sg13_hv_nmos w=8u l=1.5u                ; 40 uA, four fifths of a tail unit, for a gain near 5
XMpre_inp pre_n inp pre_tail gnd sg13_hv_nmos w=60u l=2u ng=12          ; 120 um2 each, its offset cancels in the swapped search
XMpre_inn pre_p inn pre_tail gnd sg13_hv_nmos w=60u l=2u ng=12
XRpre_n vcc pre_n gnd rppd w=1u l=76u                                   ; 20 kohm, output 0.4 V below vcc
XRpre_p vcc pre_p gnd rppd w=1u l=76u
XCpre_n pre_n gnd cap_cmim w=12u l=12u                                  ; 0.2 pF holds the node when the latch pair's channel swings
XCpre_p pre_p gnd cap_cmim w=12u l=12u

* clock shaping
* Slow both clock edges to 3 to 7 ns inside the comparator. The level_up's
* drivers are sized for the 5 pF switch gates, and their sub-nanosecond edges
* lifted the preamplifier and latch nodes above vcc.
XMclock_bar_p clock_bar clk vcc vcc sg13_hv_pmos w=1u l=0.5u            ; small gate on the fast level_up output
XMclock_bar_n clock_bar clk gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XCclock_bar clock_bar gnd cap_cmim w=5u l=5u                            ; 40 fF takes the first stage's charge as the fast edge turns it off
XMslow_clock_p slow_clock clock_bar vcc vcc sg13_hv_pmos w=1u l=0.5u    ; with the capacitor sets the edge rate
XMslow_clock_n slow_clock clock_bar gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XCslow_clock slow_clock gnd cap_cmim w=10u l=10u                        ; 0.15 pF, so the gates' own kickback barely moves the clock

* tail and input pair
XMtail tail slow_clock gnd gnd sg13_hv_nmos w=1u l=2u                   ; starves the pair to a small overdrive for gain before regeneration
XMinp drain_n pre_p tail gnd sg13_hv_nmos w=10u l=1u ng=2               ; 10 um2, half the channel charge on the preamplifier node, offset divided by the preamplifier's gain of 4 to 6
XMinn drain_p pre_n tail gnd sg13_hv_nmos w=10u l=1u ng=2

* regenerative latch
XMlatch_nn out_n out_p drain_n gnd sg13_hv_nmos w=8u l=1u ng=2          ; 8 um2, its offset divided by the gain of the pair
XMlatch_np out_p out_n drain_p gnd sg13_hv_nmos w=8u l=1u ng=2
XMlatch_pn out_n out_p vcc vcc sg13_hv_pmos w=4u l=1u                   ; 4 um2, its offset divided by the gain of the pair
XMlatch_pp out_p out_n vcc vcc sg13_hv_pmos w=4u l=1u

* precharge switches
XMpre_out_n out_n slow_clock vcc vcc sg13_hv_pmos w=2u l=0.5u           ; resets the outputs within a few ns
XMpre_out_p out_p slow_clock vcc vcc sg13_hv_pmos w=2u l=0.5u
XMpre_drain_n drain_n slow_clock vcc vcc sg13_hv_pmos w=2u l=0.5u       ; clears the pair drains so no decision carries over
XMpre_drain_p drain_p slow_clock vcc vcc sg13_hv_pmos w=2u l=0.5u

* reset equalisers
* Tie each pair of nodes together while they reset. Charged one at a time,
* the rising node pushed the one already at vcc above the rail through the
* latch devices' gates.
XMequal_out out_n slow_clock out_p vcc sg13_hv_pmos w=4u l=0.5u         ; twice a precharge switch, so the pair rises as one
XMequal_drain drain_n slow_clock drain_p vcc sg13_hv_pmos w=4u l=0.5u

* output buffers
XMbuffer_np set out_n vcc vcc sg13_hv_pmos w=1u l=0.5u                  ; same load on both outputs whatever the latch holds
XMbuffer_nn set out_n gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMbuffer_pp reset out_p vcc vcc sg13_hv_pmos w=1u l=0.5u
XMbuffer_pn reset out_p gnd gnd sg13_hv_nmos w=0.5u l=0.6u

* output latch
* Hold the decision in a pair of inverters that the set and reset switches
* overpower, each with a PMOS that drives the other output up. A NOR
* latch left its stacked PMOS nodes floating and they rose above vcc.
XMhold_qp q qn vcc vcc sg13_hv_pmos w=0.5u l=0.5u                       ; weak, so that a set or reset switch wins
XMhold_qn q qn gnd gnd sg13_hv_nmos w=0.6u l=0.6u                       ; a fifth wider, so an idle operating point settles with q low
XMhold_qnp qn q vcc vcc sg13_hv_pmos w=0.5u l=0.5u
XMhold_qnn qn q gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XMset qn set gnd gnd sg13_hv_nmos w=1u l=0.6u                           ; four times the holding PMOS, small channel charge at turn-off
XMreset q reset gnd gnd sg13_hv_nmos w=1u l=0.6u
XMpull_q q out_n vcc vcc sg13_hv_pmos w=2u l=0.5u                       ; drives q up as out_n falls, so q need not wait for the hold PMOS
XMpull_qn qn out_p vcc vcc sg13_hv_pmos w=2u l=0.5u
XCq q gnd cap_cmim w=10u l=10u                                          ; 0.15 pF takes the switches' charge as they turn off
XCqn qn gnd cap_cmim w=10u l=10u

.ends comparator
