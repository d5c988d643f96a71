# ------------------------------------------------------------------------------
# sta_corner.tcl                    routed vitreg_cal timed at one corner
# ------------------------------------------------------------------------------

# Environment: FLOW_STA_CORNER, FLOW_STA_LIBERTY, FLOW_STA_NETLIST,
# FLOW_STA_SPEF, FLOW_STA_SDC

set corner $::env(FLOW_STA_CORNER)

read_liberty $::env(FLOW_STA_LIBERTY)
read_verilog $::env(FLOW_STA_NETLIST)
link_design  vitreg_cal
read_sdc     $::env(FLOW_STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_STA_SPEF)

# The derate is set again here so that the reported slack carries it even if
# the SDC loses it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Parasitics coverage
# ------------------------------------------------------------------------------

# A driver without parasitics counts unless its net provably has no load (an
# unused output such as a tie cell's spare pin). A name that can't be looked
# up counts too.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 0} {
    incr unannotated
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {[llength $net] == 0} {
    continue
  }
  set pins  [llength [get_pins  -quiet -of_objects $net]]
  set ports [llength [get_ports -quiet -of_objects $net]]
  if {$pins > 1 || $ports > 0} {
    incr unannotated
  }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

puts "flow_sta corner $corner"
puts "flow_sta unannotated_loaded_drivers $unannotated"
puts "flow_sta setup_slack_ns [worst_slack -max]"
puts "flow_sta hold_slack_ns [worst_slack -min]"
puts "flow_sta end"
