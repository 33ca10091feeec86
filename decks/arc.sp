SNAQ cell bench {cell} at {corner}
* Each input is a DC level in series with its share of one edge source. The program
* alters levels, shares, edge and load for each table point, so the models and the
* netlist are loaded once for all the cell's runs, and held inputs add no breakpoints.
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
