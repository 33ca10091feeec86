# Run by snaq paths, with DESIGN, TOP, LIBERTY and RESULTS in the environment
yosys -import

read_verilog $::env(DESIGN)
read_liberty -lib $::env(LIBERTY)
hierarchy -check -top $::env(TOP)

synth -top $::env(TOP) -flatten
abc -liberty $::env(LIBERTY)
opt_clean -purge

# Short names, the same in the Verilog for OpenSTA and the JSON for the path decks
yosys rename -enumerate

# Only library cells may be left
select -assert-none t:$*
stat -liberty $::env(LIBERTY)

write_verilog -noattr -noexpr $::env(RESULTS)/$::env(TOP).v
write_json $::env(RESULTS)/$::env(TOP).json
