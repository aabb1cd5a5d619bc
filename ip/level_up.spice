* Level shifter up to 3.3 V

.subckt level_up vcc vddl gnd a y yn

* complement on the logic rail
XMinp an a vddl vddl sg13_lv_pmos w=1u l=0.13u      ; 2:1 against the NMOS for a centred threshold
XMinn an a gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; drives only one pull-down gate

* pull-downs and cross-coupled loads
XMdown_set set_bar a gnd gnd sg13_hv_nmos w=8u l=0.6u ng=2     ; must overpower the load with 0.26 V of overdrive at slow_cold
XMdown_reset reset_bar an gnd gnd sg13_hv_nmos w=8u l=0.6u ng=2
XMload_set set_bar reset_bar vcc vcc sg13_hv_pmos w=0.5u l=2u   ; long and narrow so the pull-down wins the fight
XMload_reset reset_bar set_bar vcc vcc sg13_hv_pmos w=0.5u l=2u

* first output inverters
XMpre_yp pre_y reset_bar vcc vcc sg13_hv_pmos w=2u l=0.5u      ; small gate on the weak latch node
XMpre_yn pre_y reset_bar gnd gnd sg13_hv_nmos w=1u l=0.6u
XMpre_ynp pre_yn set_bar vcc vcc sg13_hv_pmos w=2u l=0.5u
XMpre_ynn pre_yn set_bar gnd gnd sg13_hv_nmos w=1u l=0.6u

* output drivers for a 5 pF switch gate
XMout_yp y pre_y vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4       ; charges 5 pF within a few ns at slow_cold
XMout_yn y pre_y gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2
XMout_ynp yn pre_yn vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4
XMout_ynn yn pre_yn gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2

.ends level_up
