# Sourced by paths.tcl and derate_bound.tcl after their callers set liberty, netlist and top
read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance pF

# Every input and output against one virtual clock
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
