SNAQ logic levels {cell} at {corner}
* One operating point per input vector; the program alters the input sources. A
* flip-flop's deck is loaded once per stored bit, its storage nets steered to that bit.
.lib cornerMOSlv.lib {process}
.include {netlist}
.temp {temperature}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {connections} {cell}
{nodeset}
.end
