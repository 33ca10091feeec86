# Sourced by snaq paths after it sets liberty, netlist, top and sdf
read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdf $sdf
report_annotated_delay
