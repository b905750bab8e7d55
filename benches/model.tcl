# Model bench: block runs, the parameter file, and points of the typical sweep
set root [pwd]
foreach script {tdc_block_runs tdc_sim tdc_model} {
    source [file join $root scripts $script.tcl]
}

# Whole-column conversions with the controller acting, a slot each, START 20 ns
# after ARM, as the column bench converts them
proc slot_start {k after_arm} {
    return [expr {[tdc_sim::first_arm_ns 0] + 10.0 * $tdc_sim::slot * $k + $after_arm}]
}

proc convert {dir name intervals} {
    set starts {}
    set stops {}
    set k 0
    foreach interval $intervals {
        set start [slot_start $k 20.0]
        lappend starts $start
        lappend stops [expr {$start + $interval / 1000.0}]
        incr k
    }
    set end [slot_start $k 10.0]
    tdc_sim::deck $dir $name 0 $end $starts $stops
    set record [tdc_sim::run $dir $name]
    set conversions [dict get $record conversions]
    if {[llength $conversions] != [llength $intervals]} {
        error "$name: [llength $intervals] intervals gave [llength $conversions] conversions"
    }
    set rows {}
    foreach interval $intervals conversion $conversions {
        dict with conversion {
            if {$hit != 1} {
                error "$name: no hit for the interval of $interval ps"
            }
            lappend rows [list $interval $crs $fine]
        }
    }
    return [dict create rows $rows seconds [dict get $record seconds]]
}

# one transistor run in a child process, its result in DIR/result.tcl
if {[lindex $argv 0] eq "--convert"} {
    lassign $argv - dir name
    set result [convert $dir $name [lrange $argv 3 end]]
    set handle [open [file join $dir result.tcl] w]
    puts $handle [list set result $result]
    close $handle
    exit 0
}

lassign $argv corners transistor_points
if {![string is entier -strict $transistor_points] || $transistor_points < 0} {
    error "usage: model.tcl CORNERS TRANSISTOR_POINTS (0 or more)"
}

# The block runs cost about 17 CPU-minutes a corner, past what CI can give, so only the
# corners named run them (make model).
if {$::env(SIGNOFF_CORNER) ni [split $corners ,]} {
    puts stderr "model: $::env(SIGNOFF_CORNER) is not among the corners named ($corners), so nothing runs"
    exit 0
}
set points 20
set top $::env(SIGNOFF_DIR)
set started [clock milliseconds]

# block runs and the parameter file
set blocks [tdc_block_runs::measure [file join $top blocks]]
set params_path [file join $top model.params]
tdc_model::report $blocks $params_path
set params [dict get $blocks params]

if {![file exists [file join $root model sweep_tb.sv]]} {
    puts stderr "model/sweep_tb.sv is not there yet: the model part of this bench does not run"
    exit 1
}

# 20 points across one coarse boundary, placed from the model's tau
set model_dir [file join $top sweep]
file mkdir $model_dir
set steps [tdc_model::test_steps $params_path $model_dir]
set intervals [lmap t [tdc_model::boundary_points $params $steps $points] {format %.3f $t}]
set model_rows [tdc_model::sweep $params_path $model_dir $intervals]

# the Tcl arithmetic that codes the transistor counts must give the controller's CODE
set mismatches 0
foreach row $model_rows {
    lassign $row t c f code
    puts [format "model_point %.2f %d %d %d" $t $c $f $code]
    incr mismatches [expr {[tdc_model::code $steps $c $f] != $code}]
}
puts "code_mismatches = $mismatches"
if {$mismatches} {
    error "$mismatches model codes differ from the step-count arithmetic"
}

if {$transistor_points == 0} {
    puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    exit 0
}

# fewer transistor points than 20 are spread over the 20
set count [expr {min($transistor_points, $points)}]
set picked [lsort -unique -integer [lmap i [lsearch -all $intervals *] {
    expr {$i * $count / $points == ($i + 1) * $count / $points ? [continue] : $i}}]]

# The points run as two ngspice runs at once, every other point in each.
set halves [dict create]
set j 0
foreach i $picked {
    dict lappend halves [expr {$j % 2}] [lindex $intervals $i]
    incr j
}
set runs {}
dict for {half chosen} $halves {
    set dir [file join $top transistors$half]
    file mkdir $dir
    dict set runs $half [open |[list [info nameofexecutable] [info script] --convert $dir points {*}$chosen 2>@1] r]
}
set failed {}
dict for {half channel} $runs {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts "transistor run $half failed: [string trim $output] $message"
        lappend failed $half
    }
}
if {[llength $failed]} {
    error "transistor runs failed: $failed"
}
set rows {}
set seconds 0.0
foreach half [dict keys $halves] {
    source [file join $top transistors$half result.tcl]
    lappend rows {*}[dict get $result rows]
    set seconds [expr {$seconds + [dict get $result seconds]}]
}
puts [format "transistor_cpu_s = %.1f" $seconds]

set differences {}
foreach row $rows {
    lassign $row t c f
    set model_row [lindex $model_rows [lsearch -exact -real $intervals $t]]
    set code [tdc_model::code $steps $c $f]
    puts [format "transistor_point %.2f %d %d %d" $t $c $f $code]
    lappend differences [expr {abs([lindex $model_row 3] - $code)}]
}
puts [format "code_diff_lsb = %d" [tcl::mathfunc::max {*}$differences]]
puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
