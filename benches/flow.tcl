# tdc_ctrl through the kit's OpenROAD flow, then route violations, slack and power

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail { message } {
  puts stderr "flow: $message"
  exit 1
}

proc log_tail { file count } {
  if { [catch { open $file } channel] } {
    return
  }
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  puts stderr [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

foreach name { FLOW_HOME PDK_ROOT } {
  if { ![info exists env($name)] || ![file isdirectory $env($name)] } {
    fail "$name does not name a folder"
  }
}

set work $root/build/flow
set results $work/results/sky130hd/tdc_ctrl/base
set reports $work/reports/sky130hd/tdc_ctrl/base
set kit_libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# stock flow, from a clean folder
file delete -force $work
file mkdir $work
set make_log $work/make.log
if { [catch { exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
                WORK_HOME=$work NUM_CORES=1 >& $make_log }] } {
  log_tail $make_log 30
  fail "the flow stopped (build/flow/make.log)"
}

# Detailed-route violations of the final route. The router rewrites its report at
# every run, including the reroutes after antenna repair, so the last one stands.
# The route stage's metrics must agree with it.
set drc_report $reports/5_route_drc.rpt
set route_metrics $work/logs/sky130hd/tdc_ctrl/base/5_2_route.json
foreach file [list $drc_report $route_metrics] {
  if { ![file readable $file] } {
    fail "cannot read $file"
  }
}
set channel [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set channel [open $route_metrics]
set metrics [read $channel]
close $channel
if { ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> metric_violations]
     || ![regexp {"detailedroute__antenna__violating__nets":\s*(-?\d+)} $metrics -> antenna_nets] } {
  fail "no violation counts in $route_metrics"
}
if { $metric_violations != $violations } {
  fail "the route report lists $violations violations and the metrics $metric_violations"
}

# one corner at a time, on the final database and the flow's own parasitics
set corner_libs [dict create \
  slow $kit_libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast $kit_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  typical $kit_libs/sky130_fd_sc_hd__tt_025C_1v80.lib]

set figures [dict create]
dict for {corner lib} $corner_libs {
  set env(FLOW_CORNER) $corner
  set env(FLOW_LIB) $lib
  set env(FLOW_RESULTS) $results
  set env(FLOW_SDC) $root/flow/constraint.sdc
  set report_log $work/report_$corner.log
  if { [catch { exec openroad -no_init -no_splash -threads 1 -exit $root/flow/report.tcl >& $report_log }] } {
    log_tail $report_log 30
    fail "the report at the $corner corner stopped (build/flow/report_$corner.log)"
  }
  set channel [open $report_log]
  foreach line [split [read $channel] \n] {
    if { [regexp "^$corner (\\w+) = (\\S+)\$" $line -> name value] } {
      dict set figures $corner $name $value
    }
  }
  close $channel
}

proc read_figure { figures corner name } {
  if { ![dict exists $figures $corner $name] } {
    fail "no $name at the $corner corner"
  }
  return [dict get $figures $corner $name]
}

foreach name { setup_slack_ns hold_slack_ns } {
  set slow [read_figure $figures slow $name]
  set fast [read_figure $figures fast $name]
  puts "[string map {_ns _slow_ns} $name] = $slow"
  puts "[string map {_ns _fast_ns} $name] = $fast"
  set worst($name) [expr {min($slow, $fast)}]
}

puts "route_violations = $violations"
puts "antenna_nets = $antenna_nets"
puts "setup_slack_ns = $worst(setup_slack_ns)"
puts "hold_slack_ns = $worst(hold_slack_ns)"

# The flow's own estimate from the tt Liberty at 100 MHz, with every net toggling in
# one cycle of ten. It is not a transistor-level figure.
puts "controller_power_uw = [read_figure $figures typical power_uw]"
puts "cell_count = [read_figure $figures typical cell_count]"
puts "cell_area_um2 = [read_figure $figures typical cell_area_um2]"
puts "die_area_um2 = [read_figure $figures typical die_area_um2]"
