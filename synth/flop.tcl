# Run on each written library that holds sg13g2_dfrbp_1, with LIBERTY in the
# environment. DESIGN and TOP default to the one-flop design.
yosys -import

set liberty $::env(LIBERTY)
set root [file dirname [file dirname [file normalize [info script]]]]
set design $root/tests/cases/designs/one_dfrbp.v
set top one_dfrbp
if {[info exists ::env(DESIGN)]} { set design $::env(DESIGN) }
if {[info exists ::env(TOP)]} { set top $::env(TOP) }

# Yosys stops without naming the file where read_liberty fails, so the log names it
# first
if {![file readable $liberty]} { error "library $liberty cannot be read" }
puts "library $liberty: mapping $top"
flush stdout

read_verilog $design
read_liberty -lib $liberty
hierarchy -check -top $top

synth -top $top -flatten

# dfflibmap stops Yosys without naming the library where no cell of it can take the
# flip-flop, so its plan is read first
set plan [tee -q -s result.string dfflibmap -info -liberty $liberty]
if {![regexp -line {^\s*\\sg13g2_dfrbp_1 } $plan]} {
  error "library $liberty: dfflibmap finds no flip-flop of $top in sg13g2_dfrbp_1"
}
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Count through the scratchpad, because a failed select -assert ends Yosys with a
# message that does not name the library
proc count {selection} {
  select -count {*}$selection
  return [scratchpad -copy select.count result.string]
}

set flops [count t:sg13g2_dfrbp_1]
if {$flops != 1} { error "library $liberty: $top maps onto $flops sg13g2_dfrbp_1, not one" }

set internal [count {t:$_*DFF* t:$_DLATCH* t:$_SR_* t:$*dff* t:$*dlatch* t:$sr}]
if {$internal != 0} { error "library $liberty: $top keeps $internal flip-flops of Yosys' own" }

set unmapped [count {t:$*}]
if {$unmapped != 0} { error "library $liberty: $top keeps $unmapped cells of Yosys' own" }

puts "library $liberty maps $top onto one sg13g2_dfrbp_1"
