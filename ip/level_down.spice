* Level shifter down to 1.2 V

.subckt level_down vddl gnd a y

* input inverter, gate at 3.3 V
XMinp mid a vddl vddl sg13_hv_pmos w=2u l=0.5u      ; full rail across the gate, with 1.08 V of drive at slow_cold
XMinn mid a gnd gnd sg13_hv_nmos w=1u l=0.6u        ; full rail across the gate

* output inverter restoring the sense
XMoutp y mid vddl vddl sg13_hv_pmos w=2u l=0.5u     ; sees only the 1.2 V rail, sized as the input stage
XMoutn y mid gnd gnd sg13_hv_nmos w=1u l=0.6u

.ends level_down
