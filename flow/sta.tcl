# ----------------------------------------------------------------------
# sta.tcl  Routed counter timed at one corner
# ----------------------------------------------------------------------

if {![info exists ::env(STA_CORNER)]} {
  error "STA_CORNER is unset"
}
foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    error "$name is unset or names no readable file"
  }
}

# ======================================================================
# Design, constraints and parasitics
# ======================================================================

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design ttd_counter
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ======================================================================
# Checks of the setup
# ======================================================================

# Unconstrained endpoints, unclocked registers and loops
sta::redirect_string_begin
check_setup -verbose
set setup_report [string trim [sta::redirect_string_end]]
puts $setup_report
set setup_warnings [regexp -all -line {^(Warning|Error)} $setup_report]
if {$setup_report ne "" && $setup_warnings == 0} {
  set setup_warnings 1
}

# Nets without parasitics
# Clock-tree dummy loads drive no net, so an unannotated driver counts
# only where its pin is connected.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation_report [sta::redirect_string_end]
puts $annotation_report
set unannotated 0
set listing 0
foreach line [split $annotation_report "\n"] {
  set name [string trim $line]
  if {[regexp {^Found (\d+) unannotated drivers} $name -> count]} {
    set listing 1
    continue
  }
  if {[regexp {^Found (\d+) partially unannotated drivers} $name -> count]} {
    set listing 0
    incr unannotated $count
    continue
  }
  if {!$listing || $name eq ""} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    set pin [get_ports -quiet $name]
  }
  if {$pin eq ""} {
    incr unannotated
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && $net ne "NULL"} {
    incr unannotated
  }
}

# ======================================================================
# Slack
# ======================================================================

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3 -fields {slew cap input_pins}
report_checks -path_delay min -digits 3 -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count]
                      + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]

puts "corner $::env(STA_CORNER)"
puts "setup_warnings $setup_warnings"
puts "unannotated_nets $unannotated"
puts "electrical_violations $electrical"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
