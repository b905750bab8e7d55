# Whole column with the controller acting: test mode, a transfer sweep across
# one coarse boundary, and intervals across the span.
#
#   tclsh benches/column.tcl CORNERS PART ...      PART: testmode sweep span
#
# The parts run at the same time, each in a folder and process of its own. The
# sweep and the span record raw coarse and fine counts, so the test mode's step
# counts can correct them once every part is done.
set root [pwd]
foreach script {tdc_sim tdc_code tdc_transfer tdc_figures} {
    source [file join $root scripts $script.tcl]
}

# sweep settings
set locate_first_ps 3000.0
set locate_step_ps 36.0
set locate_points 12
set codes_each_side 4
set max_rounds 8

# The sweep and span runs start from reset in normal mode, so the controller
# codes them with its reset weights.
set default_weights {16 16 16 16 16 16 16 16}

# span intervals, ps
set span_intervals {300 10300 20100 29900 39700}

proc write_result {dir values} {
    set handle [open [file join $dir result.tcl] w]
    puts $handle [list set result $values]
    close $handle
}

proc read_result {dir} {
    set path [file join $dir result.tcl]
    if {![file exists $path]} {
        error "[file tail $dir] left no result"
    }
    source $path
    return $result
}

# START of normal slot k, the given time after its ARM, in ns
proc slot_start {k after_arm} {
    return [expr {[tdc_sim::first_arm_ns 0] + 10.0 * $tdc_sim::slot * $k + $after_arm}]
}

# Normal conversions of the given intervals, one slot each, START 20 ns after
# ARM. Returns {interval coarse fine code hit} lists in the order given.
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
            lappend rows [list $interval $crs $fine $code $hit]
        }
    }
    return [dict create rows $rows seconds [dict get $record seconds] points [dict get $record points]]
}

# test mode

proc part_testmode {dir} {
    set slot $tdc_sim::slot
    set first [tdc_sim::first_arm_ns 1]
    set end [expr {$first + 10.0}]

    # ST1 to SP1 of every pair conversion, for the dither step
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set measures {}
    for {set k 1} {$k <= 36} {incr k} {
        lappend measures \
            "meas tran residue$k trig v(xcol.ST1) val=$half rise=$k targ v(xcol.SP1) val=$half rise=$k" \
            "echo \"residue$k = \$&residue$k\""
    }
    tdc_sim::deck $dir testmode 1 $end {} {} {v(xcol.ST1) v(xcol.SP1)} $measures
    set record [tdc_sim::run $dir testmode]
    if {![dict exists $record test]} {
        error "the test-mode record has no results"
    }
    set test [dict get $record test]
    set echoed [tdc_sim::echoed [dict get $record log]]
    set residues {}
    for {set k 1} {$k <= 36} {incr k} {
        if {![dict exists $echoed residue$k] || ![string is double -strict [dict get $echoed residue$k]]} {
            error "no residue for test step $k"
        }
        lappend residues [expr {1e12 * [dict get $echoed residue$k]}]
    }
    write_result $dir [dict create test $test residues $residues \
        seconds [dict get $record seconds] points [dict get $record points]]
}

# sweep: locate a boundary, one point a code around it, then bisect every edge

# one ngspice run a sweep pass, its cost added up
proc convert_rows {dir intervals} {
    global cost
    set run [convert $dir sweep[incr cost(runs)] $intervals]
    set cost(seconds) [expr {$cost(seconds) + [dict get $run seconds]}]
    incr cost(points) [dict get $run points]
    return [dict get $run rows]
}

proc part_sweep {dir} {
    global locate_first_ps locate_step_ps locate_points codes_each_side max_rounds cost
    array set cost {runs 0 seconds 0.0 points 0}
    set sweep [tdc_transfer::sweep [list convert_rows $dir] $locate_first_ps $locate_step_ps \
        $locate_points $codes_each_side $max_rounds]
    write_result $dir [dict merge $sweep [dict create seconds $cost(seconds) points $cost(points)]]
}

# span: five intervals, then a dark count 20 ns before START with a return
# 10 ns after it, then the dark count alone. START comes 30 ns after ARM here,
# so the dark count lands inside the armed slot.

proc part_span {dir} {
    global span_intervals
    set starts {}
    set stops {}
    set k 0
    foreach interval $span_intervals {
        set start [slot_start $k 30.0]
        lappend starts $start
        lappend stops [expr {$start + $interval / 1000.0}]
        incr k
    }
    set start [slot_start $k 30.0]
    lappend starts $start
    lappend stops [expr {$start - 20.0}] [expr {$start + 10.0}]
    incr k
    lappend stops [expr {[slot_start $k 30.0] - 20.0}]
    incr k
    set end [slot_start $k 10.0]
    tdc_sim::deck $dir span 0 $end $starts $stops
    set record [tdc_sim::run $dir span]
    set conversions [dict get $record conversions]
    if {[llength $conversions] != $k} {
        error "span: $k slots gave [llength $conversions] conversions"
    }
    set rows {}
    foreach conversion $conversions {
        dict with conversion {
            lappend rows [list $crs $fine $code $hit]
        }
    }
    write_result $dir [dict create rows $rows seconds [dict get $record seconds] \
        points [dict get $record points]]
}

# one part in a child process
if {[lindex $argv 0] eq "--part"} {
    lassign $argv - part dir
    part_$part $dir
    exit 0
}

# The corners to run come first, as one word with commas; "none" runs none.
set corners [split [lindex $argv 0] ,]
set parts [lrange $argv 1 end]
if {[llength $parts] == 0 || [llength [lsearch -all -inline -not -regexp $parts {^(testmode|sweep|span)$}]]} {
    error "usage: column.tcl CORNERS PART ... (testmode, sweep, span)"
}
if {$::env(SIGNOFF_CORNER) ni $corners} {
    puts stderr "the column runs at $::env(SIGNOFF_CORNER) are made by make testmode and make transfer, not in CI: at the converged solver settings one corner costs several CPU-hours"
    exit 1
}
set top $::env(SIGNOFF_DIR)
set started [clock milliseconds]
set children {}
foreach part $parts {
    set dir [file join $top $part]
    file mkdir $dir
    set channel [open |[list [info nameofexecutable] [info script] --part $part $dir 2>@1] r]
    dict set children $part $channel
}
set failed {}
dict for {part channel} $children {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts "$part failed: [string trim $output] $message"
        lappend failed $part
    }
}
if {[llength $failed]} {
    error "column parts failed: $failed"
}
set results [dict create]
foreach part $parts {
    dict set results $part [read_result [file join $top $part]]
}
set cpu 0.0
dict for {part result} $results {
    puts [format "%s_cpu_s = %.1f" $part [dict get $result seconds]]
    puts [format "%s_points = %d" $part [dict get $result points]]
    set cpu [expr {$cpu + [dict get $result seconds]}]
}
puts [format "cpu_s = %.1f" $cpu]

if {![dict exists $results testmode]} {
    puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    exit 0
}

# test-mode figures
set test [dict get $results testmode test]
puts [format "test_errors = %d" [dict get $test terr]]
if {[dict get $test tvalid] != 1} {
    error "test mode did not finish within its run"
}
set steps [dict get $test step_codes]
if {[llength $steps] != 36} {
    error "the test-mode record does not hold 36 step codes"
}
for {set pair 0} {$pair < 9} {incr pair} {
    puts [format "step_codes_%s = %s" [expr {$pair < 8 ? $pair : "same"}] \
        [join [lrange $steps [expr {4 * $pair}] [expr {4 * $pair + 3}]] ,]]
}
puts [format "step_code_max = %d" [tcl::mathfunc::max {*}$steps]]
set figures [tdc_figures::testmode $test 400.0]
foreach step [dict get $figures steps] {
    puts [format "fine_span = %.2f" $step]
}
set weights [tdc_code::weights [lmap pair {0 1 2 3 4 5 6 7 8} {
    lrange $steps [expr {4 * $pair}] [expr {4 * $pair + 3}]}]]
set k [dict get $weights k]
set f0 [dict get $weights f0]
set lsb_tm [dict get $figures lsb_ps]
puts [format "tau_ps = %.3f" [dict get $figures tau_ps]]
puts [format "lsb_tm_ps = %.4f" $lsb_tm]
puts [format "f0_code = %.2f" [dict get $figures f0]]
puts [format "f0_plus_k_max = %.2f" [expr {[dict get $figures f0] + [dict get $figures steps_max]}]]
puts [format "code_check = %d" [expr {$k eq [lmap q [dict get $test kq] {expr {($q + 2) >> 2}}]}]]

# Dither step: the delay that one setting adds to the injected STOP, so the mean
# of (residue at dither 0 - at dither 3) / 3 over the nine pairs
set residues [dict get $results testmode residues]
set dither 0.0
for {set pair 0} {$pair < 9} {incr pair} {
    set dither [expr {$dither + ([lindex $residues [expr {4 * $pair}]] \
        - [lindex $residues [expr {4 * $pair + 3}]]) / 3.0}]
}
set dither [expr {$dither / 9.0}]
puts [format "dither_ps = %.3f" $dither]
puts [format "dither_lsb = %.4f" [expr {$dither / $lsb_tm}]]
puts [format "residue_same_ps = %.2f" [lindex $residues 32]]

# transfer sweep, corrected
if {[dict exists $results sweep]} {
    set sweep [dict get $results sweep]
    set samples {}
    set coded {}
    set mismatches 0
    foreach row [dict get $sweep rows] {
        lassign $row t c f code hit
        if {$hit != 1} {
            error "a sweep conversion at $t ps had no hit"
        }
        set corrected [tdc_code::code $k $f0 $c $f]
        lappend samples [list $t $corrected]
        lappend coded [list $t $c $corrected]
        incr mismatches [expr {$code != [tdc_code::code $default_weights 0 $c $f]}]
    }
    set handle [open [file join $top samples.txt] w]
    foreach sample $samples {
        puts $handle $sample
    }
    close $handle
    set coarse [lsort -unique -integer [lmap row [dict get $sweep rows] {lindex $row 1}]]
    set result [tdc_transfer::analyse $samples]
    set lsb_sweep [tdc_transfer::lsb_away_from $result [tdc_transfer::boundary_codes $coded]]
    puts [format "coarse_counts = %d" [llength $coarse]]
    puts [format "missing_codes = %d" [dict get $result missing_codes]]
    puts [format "dnl_max = %.3f" [dict get $result dnl_max]]
    puts [format "lsb_sweep_ps = %.4f" $lsb_sweep]
    puts [format "lsb_error_pct = %.3f" [tdc_figures::lsb_error_pct $lsb_tm $lsb_sweep]]
    puts [format "code_reversals = %d" [dict get $result reversals]]
    puts [format "open_brackets = %d" [llength [tdc_transfer::raw_brackets [dict get $sweep rows] [dict get $sweep width]]]]
    puts [format "sweep_rounds = %d" [dict get $sweep rounds]]
    puts [format "sweep_conversions = %d" [llength $samples]]
    puts [format "code_mismatches = %d" $mismatches]
}

# span, corrected
if {[dict exists $results span]} {
    set rows [dict get $results span rows]
    set samples {}
    foreach interval $span_intervals row [lrange $rows 0 4] {
        lassign $row c f code hit
        if {$hit != 1} {
            error "no hit for the interval of $interval ps"
        }
        set corrected [tdc_code::code $k $f0 $c $f]
        lappend samples [list $interval $corrected]
        puts [format "code_%05d = %d" $interval $corrected]
    }
    set span [tdc_figures::span $samples]
    puts [format "lsb_ps = %.4f" [dict get $span lsb_ps]]
    puts [format "code_error_lsb = %.3f" [dict get $span code_error_lsb]]
    lassign [lindex $samples 0] t_first code_first
    lassign [lindex $rows 5] c f code hit
    set expected [expr {$code_first + (10000.0 - $t_first) / [dict get $span lsb_ps]}]
    puts [format "early_stop_hit = %d" $hit]
    puts [format "early_stop_error_lsb = %.3f" [expr {abs([tdc_code::code $k $f0 $c $f] - $expected)}]]
    puts [format "dark_only_hit = %d" [lindex $rows 6 3]]
}
puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
