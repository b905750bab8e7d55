# Whole-column ngspice runs with the co-simulated controller

source [file join [file dirname [info script]] ctrl_vcd.tcl]

namespace eval tdc_sim {
    namespace export first_arm_ns deck run

    # slot length in CLK cycles of every whole-column run
    variable slot 15
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ARM of the first normal slot, in ns. The controller's schedule: CLK rises at
# 5 ns + k*10 ns, RST_N at 22 ns, four boot cycles, then slots whose ARM rises
# one cycle after FRST. Test mode from reset adds the window step and 36 pair
# steps, then one reset cycle more.
proc tdc_sim::first_arm_ns {test_mode} {
    variable slot
    if {$test_mode} {
        return [expr {555 + 360 * $slot + 50}]
    }
    return 75
}

proc tdc_sim::pwl {edges width_ns} {
    set points [list "0 0"]
    foreach t [lsort -real $edges] {
        lappend points [format "%.5fn 0 %.5fn {vdd} %.5fn {vdd} %.5fn 0" \
            $t [expr {$t + 0.05}] [expr {$t + $width_ns}] [expr {$t + $width_ns + 0.05}]]
    }
    return "pwl([join $points { }])"
}

# The rig with $ROOT resolved, written once into a run folder
proc tdc_sim::rig {dir} {
    variable root
    foreach name {ctrl_harness.sp column_rig.sp} {
        set handle [open [file join $root benches $name]]
        set text [string map [list {$ROOT} $root] [read $handle]]
        close $handle
        set text [string map [list [file join $root benches ctrl_harness.sp] \
            [file join $dir ctrl_harness.sp]] $text]
        set handle [open [file join $dir $name] w]
        puts -nonewline $handle $text
        close $handle
    }
}

# Deck of one run. starts and stops are edge times in ns; measures are extra
# lines for the .control block after the run. solver, when given, replaces the
# project's timing options with its own option lines and largest step.
proc tdc_sim::deck {dir name test_mode end_ns starts stops {saves {}} {measures {}} {solver {}}} {
    variable root
    variable slot
    rig $dir
    set lines [list \
        "potter-tdc column run $name" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"" \
        ".include \"[file join $dir column_rig.sp]\"" \
        [expr {[llength $solver] ? [lindex $solver 0] : ".include \"[file join $root benches timing_options.sp]\""}] \
        ".param slot=$slot" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vmode MODE 0 [expr {$test_mode ? {{vdd}} : 0}]" \
        "vstart start_src 0 [pwl $starts 8]" \
        "vstop stop_src 0 [pwl $stops 4]" \
        ".save v(DONE) [join $saves { }]" \
        [format ".tran 20p %.4fu 0 %s" [expr {$end_ns / 1000.0}] \
            [expr {[llength $solver] ? [lindex $solver 1] : "2n"}]] \
        ".control" \
        "run" \
        "rusage all"]
    lappend lines {*}$measures
    lappend lines \
        "eprvcd \$ctrl_vcd_codes > ${name}_codes.vcd" \
        "eprvcd \$ctrl_vcd_tests > ${name}_tests.vcd" \
        ".endc" \
        ".end"
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Runs a deck in its folder. Returns the controller's record with the log's
# text and CPU seconds added.
proc tdc_sim::run {dir name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "ngspice reported in $name: $line"
    }
    set times [regexp -all -inline {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {[llength $times] == 0} {
        error "$name: the log has no rusage report"
    }
    set points [regexp -inline {Accepted timepoints = (\d+)} $text]
    set record [ctrl_vcd::read [file join $dir ${name}_codes.vcd] [file join $dir ${name}_tests.vcd]]
    dict set record log $text
    dict set record seconds [lindex $times end]
    dict set record points [expr {[llength $points] ? [lindex $points 1] : 0}]
    return $record
}

# "name = value" lines printed by echo in a log, as a dict
proc tdc_sim::echoed {text} {
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $key $value
    }
    return $values
}
