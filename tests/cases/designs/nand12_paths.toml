# A structural netlist of library cells, which the mapping must keep as written
design = "nand12.v"
top = "nand12"

# Every side output carries about one X1 input pin, so that each stage's net holds
# about 10 fF and its slews at slow stay near 100 ps
input_slew_ps = 100
output_load_ff = 5

# The last stage's output is a port only to end the path, so it takes no load of its own
unloaded = ["y"]

# Twelve stages, two side loads on each of the first eleven, and the tail
[cells]
sg13g2_nand2_1 = 35

# From the chain's input through all twelve stages
[[path]]
name = "chain"
from = "a"
to = "y"
side = { hi = "1", lo = "0" }
