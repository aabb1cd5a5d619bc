# Calibration controller constraints

# Clocks
create_clock -name clk -period 100.0 [get_ports clk]

# Time the start capture flop on a clock of its own. The start pulse comes
# from the bench with no relation to clk and is only ever read through the
# two-flop synchroniser, so the two clocks are asynchronous. No check covers
# the path from the capture flop into the synchroniser, nor the recovery and
# removal of the flop's clear against start. The clear itself comes from the
# synchroniser in the clk domain. OpenSTA times it through the flop's clear
# arc into the synchroniser and into done only with
# sta_preset_clear_arcs_enabled, which the flow sets in every stage.
create_clock -name start_edge -period 100.0 [get_ports start]
set_clock_groups -asynchronous -group {clk} -group {start_edge}

set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Comparator clock
# Declare the gated output as the comparator's own clock, which rises on the
# falling edge of clk through the inverter and the clock-gating cell. Its
# edges are then the reference of the comparator's decision, and the port is
# not timed as data against clk. The path from clk passes only the cells'
# clock arcs, so the clock is combinational. The cell's latch holds the
# enable while clk is low, and OpenSTA times the enable against the falling
# edge of clk from the setup and hold in the cell's Liberty, so the gate
# needs no exception of its own.
create_generated_clock -name cmp_clock -source [get_ports clk] -invert -combinational \
    [get_ports cmp_clk]

# Comparator decision
# The decision is taken at the next rising edge of clk. Allow 25 ns for the
# latch to resolve near balance and for the level shifter down to 1.2 V.
set_input_delay -clock cmp_clock -max 25.0 [get_ports cmp]
set_input_delay -clock cmp_clock -min 2.0 [get_ports cmp]
set_input_transition 2.0 [get_ports cmp]

# Analog controls
# The code, shunt and swap must reach the level shifters within 10 ns of the
# rising edge, so that the shifters, the DAC and the amplifier have the rest
# of the half period to settle before the comparator is clocked.
set analog_outputs [get_ports {code[*] shunt swap}]
set_output_delay -clock clk -max 90.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Done flag
set_output_delay -clock clk -max 40.0 [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]

# Level shifter inputs
set_load 0.02 [all_outputs]

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
