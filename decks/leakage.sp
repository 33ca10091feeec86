SNAQ leakage check {cell} at {corner}
.lib cornerMOSlv.lib {process}
.include {netlist}
.temp {temperature}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {connections} {cell}
{nodeset}
.op
.end
