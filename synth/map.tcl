# Run by snaq paths, with DESIGN, TOP, LIBERTY and RESULTS in the environment
yosys -import

read_verilog $::env(DESIGN)
read_liberty -lib $::env(LIBERTY)
hierarchy -check -top $::env(TOP)

synth -top $::env(TOP) -flatten
abc -liberty $::env(LIBERTY)
opt_clean -purge

# Give Yosys' own cells and nets plain _N_ names, because the path decks use them as
# ngspice names and look up OpenSTA's stage instances by them
yosys rename -enumerate

# Only library cells may be left
select -assert-none t:$*
stat -liberty $::env(LIBERTY)

write_verilog -noattr -noexpr $::env(RESULTS)/$::env(TOP).v
write_json $::env(RESULTS)/$::env(TOP).json
