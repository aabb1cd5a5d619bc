* Calibration controller in d_cosim

* Keep one instance of this harness in a deck, because ngspice runs a
* single Icarus engine in a process. Build build/rtl/cal_ctrl.vvp first.
* The bridges take their levels from vlogic, so vddl and gnd only match the
* block's pins.

.subckt cal_ctrl_cosim vddl gnd clk start cmp code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done

* Input bridges
* Set in_low equal to in_high, so that no input passes an unknown band that
* the clock could take as an extra rising edge.
ainputs [clk start cmp] [clk_d start_d cmp_d] cal_ctrl_input
.model cal_ctrl_input adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* Controller
* The shim maps the first node of each vector to the top bit of the port.
* Give the path from $ROOT, which signoff fills in here too, because
* Icarus looks for the file from the run folder.
.model cal_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
acontroller [clk_d start_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d shunt_d swap_d cmp_clk_d done_d] cal_ctrl_vvp

* Output bridges
* Use 200 ps edges, a small standard cell driving the gates of one shifter.
* Each deck sets undefined_level, the level of an output that Icarus holds
* unknown, as the controller's are before the first start.
aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d shunt_d swap_d cmp_clk_d done_d]
+ [code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done] cal_ctrl_output
.model cal_ctrl_output dac_bridge out_low=0 out_high={vlogic} out_undef={undefined_level}
+ t_rise=200p t_fall=200p

.ends cal_ctrl_cosim
