# Each vector holds every input but the path's own constant, buses most significant bit first
design = "adder4.v"
top = "adder4"

# An input edge like those inside the design, whose nets at slow have slews of
# about 60 to 200 ps, and a load of about three X1 input pins on every output
input_slew_ps = 100
output_load_ff = 10

# Carry in to carry out through all four bits, each set to propagate
[[path]]
name = "carry"
from = "cin"
to = "cout"
side = { a = "1010", b = "0101", sel = "0" }

# Through the parity tree
[[path]]
name = "parity"
from = "a[0]"
to = "parity"
side = { "a[3]" = "1", "a[2]" = "0", "a[1]" = "1", b = "0110", cin = "0", sel = "0" }

# The select of the top bit, where the sum 1011 and b 0010 differ
[[path]]
name = "select"
from = "sel"
to = "y[3]"
side = { a = "1001", b = "0010", cin = "0" }
