SNAQ energy check {cell} at {corner}
* The program runs this and has ngspice's meas integrate the supply current, apart
* from its own measurement of the same edges.
.lib cornerMOSlv.lib {process}
.include {netlist}
.temp {temperature}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {connections} {cell}
{loads}
{nodeset}
.end
