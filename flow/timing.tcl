# Run this once for each corner, as sign-off times one corner a session.

proc fail { message } {
  puts "timing: $message"
  exit 1
}

# Routed block and its corner
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics after the SDC, because OpenSTA times a load set after them wrongly.
read_spef $::env(TIMING_SPEF)

# Parasitics on every driven net
# The tree builder's dummy loads drive no net, so only their outputs may go without.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found [0-9]+ unannotated drivers} $annotation] } {
  fail "report_parasitic_annotation printed no count"
}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" || [$pin net] ne "NULL" } {
    fail "no parasitics on the net that $name drives"
  }
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraints complete
if { ![check_setup -verbose] } {
  fail "check_setup found unconstrained or unclocked paths"
}

# Worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3

# Worst slacks
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    fail "no timed path for $name, worst slack $slack"
  }
  puts [format "%s = %.4f" $name $slack]
}
