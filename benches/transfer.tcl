# Transfer sweep across one coarse boundary on the whole column, as a command bench.
# Run A is test mode followed by a coarse pass; later runs bisect every code edge on the
# same circuit with the controller in normal mode, and their codes come from the raw
# coarse and fine outputs with run A's weights (run A checks that arithmetic against
# the controller's own CODE).
#
#   tclsh benches/transfer.tcl FIRST_PS SPAN_PS COARSE_POINTS WIDTH_PS ROUNDS
set root [pwd]
source [file join $root scripts ctrl_vcd.tcl]
source [file join $root scripts tdc_code.tcl]
source [file join $root scripts tdc_transfer.tcl]
source [file join $root scripts tdc_figures.tcl]

if {[llength $argv] != 5} {
    error "usage: transfer.tcl first_ps span_ps coarse_points width_ps rounds"
}
lassign $argv first_ps span_ps coarse_points width_ps rounds
set dir $::env(SIGNOFF_DIR)
set slot 15

# the rig with $ROOT resolved, in the run folder
proc resolved {name} {
    global root dir
    set handle [open [file join $root benches $name]]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set text [string map [list "$root/benches/ctrl_harness.sp" [file join $dir ctrl_harness.sp]] $text]
    set handle [open [file join $dir $name] w]
    puts -nonewline $handle $text
    close $handle
}
resolved ctrl_harness.sp
resolved column_rig.sp

# Normal slots after test mode (MODE high from reset) or straight after boot.
proc first_arm_ns {test_mode} {
    global slot
    if {$test_mode} {
        return [expr {555 + 360 * $slot + 50}]
    }
    return 75
}

proc pwl {edges width} {
    set points [list "0 0"]
    foreach t $edges {
        lappend points [format "%.5fn 0 %.5fn {vdd} %.5fn {vdd} %.5fn 0" \
            $t [expr {$t + 0.05}] [expr {$t + $width}] [expr {$t + $width + 0.05}]]
    }
    return "pwl([join $points { }])"
}

# One ngspice run of the column; returns the controller's record.
proc simulate {name test_mode intervals} {
    global dir slot
    set arm [first_arm_ns $test_mode]
    set starts {}
    set stops {}
    set k 0
    foreach interval $intervals {
        set start [expr {$arm + 10.0 * $slot * $k + 20.0}]
        lappend starts $start
        lappend stops [expr {$start + $interval / 1000.0}]
        incr k
    }
    set end [expr {($arm + 10.0 * $slot * [llength $intervals] + 10.0) / 1000.0}]
    set deck [join [list \
        "transfer run $name" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"" \
        ".include \"[file join $dir column_rig.sp]\"" \
        ".param slot=$slot" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vmode MODE 0 [expr {$test_mode ? {{vdd}} : 0}]" \
        "vstart start_src 0 [pwl $starts 8]" \
        "vstop stop_src 0 [pwl $stops 4]" \
        ".option bypass=1" \
        ".save v(DONE)" \
        [format ".tran 20p %.4fu 0 2n" $end] \
        ".control" \
        "run" \
        "rusage all" \
        "eprvcd \$ctrl_vcd_codes > ${name}_codes.vcd" \
        "eprvcd \$ctrl_vcd_tests > ${name}_tests.vcd" \
        ".endc" \
        ".end"] \n]
    set handle [open [file join $dir $name.sp] w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $name.sp > [file join $dir $name.log] 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        error "ngspice reported in $name: $line"
    }
    set run [ctrl_vcd::read [file join $dir ${name}_codes.vcd] [file join $dir ${name}_tests.vcd]]
    set conversions {}
    foreach conversion [dict get $run conversions] {
        if {!$test_mode || [dict get $conversion time_ns] > [dict get $run test tvalid_ns]} {
            lappend conversions $conversion
        }
    }
    if {[llength $conversions] != [llength $intervals]} {
        error "$name: [llength $intervals] intervals gave [llength $conversions] conversions"
    }
    dict set run slots $conversions
    return $run
}

cd $dir
set started [clock milliseconds]

# run A: test mode and the coarse pass
set coarse {}
for {set i 0} {$i < $coarse_points} {incr i} {
    lappend coarse [expr {$first_ps + $span_ps * $i / double($coarse_points - 1)}]
}
set run [simulate run_a 1 $coarse]
set test [dict get $run test]
if {[dict get $test tvalid] != 1 || [dict get $test terr] != 0} {
    error "test mode did not finish cleanly"
}
set kq [dict get $test kq]
set k {}
foreach value $kq {
    lappend k [expr {($value + 2) / 4}]
}
set f0 [expr {([dict get $test f0q] + 2) / 4}]

proc code_of {conversion} {
    global k f0
    if {[dict get $conversion hit] != 1} {
        error "a sweep conversion had no hit"
    }
    return [tdc_code::code $k $f0 [dict get $conversion crs] [dict get $conversion fine]]
}

set samples {}
set mismatches 0
foreach interval $coarse conversion [dict get $run slots] {
    set code [code_of $conversion]
    if {$code != [dict get $conversion code]} {
        incr mismatches
    }
    lappend samples [list $interval $code]
}

# bisection of every code edge, a bounded number of rounds
set round 0
while {$round < $rounds} {
    set points [tdc_transfer::next_points $samples $width_ps]
    if {[llength $points] == 0} break
    incr round
    set run [simulate run_b$round 0 $points]
    foreach interval $points conversion [dict get $run slots] {
        lappend samples [list $interval [code_of $conversion]]
    }
}
set open [llength [tdc_transfer::brackets $samples $width_ps]]
set widest 0.0
foreach bracket [tdc_transfer::brackets $samples 0.0] {
    lassign $bracket low high
    set widest [expr {max($widest, $high - $low)}]
}

set handle [open [file join $dir samples.txt] w]
foreach sample [lsort -real -index 0 $samples] {
    puts $handle $sample
}
close $handle

set result [tdc_transfer::analyse $samples]
set figures [tdc_figures::testmode $test 400.0]
set lsb_sweep [dict get $result lsb]
puts [format "missing_codes = %d" [dict get $result missing_codes]]
puts [format "dnl_max = %.3f" [dict get $result dnl_max]]
puts [format "lsb_sweep_ps = %.4f" $lsb_sweep]
puts [format "lsb_tm_ps = %.4f" [dict get $figures lsb_ps]]
puts [format "lsb_error_pct = %.3f" [tdc_figures::lsb_error_pct [dict get $figures lsb_ps] $lsb_sweep]]
puts [format "code_reversals = %d" [dict get $result reversals]]
puts [format "code_mismatches = %d" $mismatches]
puts [format "edge_bracket_ps = %.3f" $widest]
puts [format "open_brackets = %d" $open]
puts [format "sweep_conversions = %d" [llength $samples]]
puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
