* Level shifter up to 3.3 V

.subckt level_up vcc vddl gnd a y yn

* input buffer on the logic rail
* Slow the controller's 200 ps edges to about 1 ns before they reach the
* pull-down gates, so that a pull-down's channel charge leaves through its
* own channel as it turns off instead of landing on the latch.
XMinp an a vddl vddl sg13_lv_pmos w=0.5u l=0.5u                         ; long channels for slow edges
XMinn an a gnd gnd sg13_lv_nmos w=0.3u l=0.5u
XCan an gnd cap_cmim w=3u l=3u                                          ; 14 fF takes the input edge's charge off the pull-down gate
XMbuffer_p a_buffered an vddl vddl sg13_lv_pmos w=0.5u l=0.5u
XMbuffer_n a_buffered an gnd gnd sg13_lv_nmos w=0.3u l=0.5u
XCa_buffered a_buffered gnd cap_cmim w=3u l=3u

* pull-downs and cross-coupled latch
* Hold each latch node low with its own NMOS as well as high with its PMOS.
* With PMOS loads alone, the node that a pull-down released floated until the
* other side had fallen, and the fall drove it 0.5 V below ground.
XMdown_set set_bar a_buffered gnd gnd sg13_hv_nmos w=4u l=0.6u          ; overpowers the load with 0.26 V of overdrive at slow_cold
XMdown_reset reset_bar an gnd gnd sg13_hv_nmos w=4u l=0.6u
XMload_set set_bar reset_bar vcc vcc sg13_hv_pmos w=0.5u l=1.2u         ; weak, so the pull-down wins the fight
XMload_reset reset_bar set_bar vcc vcc sg13_hv_pmos w=0.5u l=1.2u
XMhold_set set_bar reset_bar gnd gnd sg13_hv_nmos w=2u l=0.6u           ; holds the low node against the other side's edge
XMhold_reset reset_bar set_bar gnd gnd sg13_hv_nmos w=2u l=0.6u
XCset_bar set_bar gnd cap_cmim w=3u l=3u                                ; 14 fF, so the gates' own charge barely moves the node
XCreset_bar reset_bar gnd cap_cmim w=3u l=3u

* first output inverters
XMpre_yp pre_y reset_bar vcc vcc sg13_hv_pmos w=2u l=0.5u               ; small gate on the weak latch node
XMpre_yn pre_y reset_bar gnd gnd sg13_hv_nmos w=1u l=0.6u
XMpre_ynp pre_yn set_bar vcc vcc sg13_hv_pmos w=2u l=0.5u
XMpre_ynn pre_yn set_bar gnd gnd sg13_hv_nmos w=1u l=0.6u

* output drivers for a 5 pF switch gate
XMout_yp y pre_y vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4                 ; charges 5 pF within a few ns at slow_cold
XMout_yn y pre_y gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2
XMout_ynp yn pre_yn vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4
XMout_ynn yn pre_yn gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2

.ends level_up
