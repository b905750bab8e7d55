# Slack, size and power of the routed tdc_ctrl at one corner, for OpenROAD

foreach name {FLOW_RESULTS FLOW_SDC FLOW_LIB FLOW_CORNER} {
  if { ![info exists env($name)] } {
    puts stderr "report.tcl: $name is not set"
    exit 1
  }
}
set results $env(FLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $env(FLOW_SDC) $env(FLOW_LIB)] {
  if { ![file readable $file] } {
    puts stderr "report.tcl: cannot read $file"
    exit 1
  }
}

# design and parasitics
read_liberty $env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc figure { name value } {
  puts "$::env(FLOW_CORNER) $name = $value"
}

if { $env(FLOW_CORNER) eq "typical" } {
  # Every net but the clock toggles in one cycle of ten. Propagating activity from
  # the inputs instead runs away in the adder chains and reads tens of milliwatts.
  set_power_activity -global -activity 0.1 -duty 0.5
  report_power
  set power [sta::design_power [sta::cmd_scene]]
  figure power_uw [format %.2f [expr {[lindex $power 3] * 1e6}]]

  set cells 0
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [string match *tapvpwrvgnd* [$master getName]] } {
      continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
  }
  figure cell_count $cells
  figure cell_area_um2 [format %.1f $area]
  set die [[ord::get_db_block] getDieArea]
  figure die_area_um2 [format %.1f [expr {[$die dx] * [$die dy] / 1e6}]]
  exit 0
}

# The sign-off derate: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "report.tcl: no constrained path gives $name at $env(FLOW_CORNER)"
    exit 1
  }
  figure $name [format %.4f $value]
}
exit 0
