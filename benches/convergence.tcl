# Solver settings against a tight reference: one whole-column conversion and
# the amplifier's 10 ps step, at the corner signoff gives.
set root [pwd]
source [file join $root scripts tdc_sim.tcl]

# name, option lines, largest step of the column run and of ta_gain
set reference {reference ".option reltol=1e-5 trtol=1 bypass=0" 5p 5p}
set candidates {
    {bypass ".option trtol=1 bypass=1" 2n 5p}
    {plain ".option trtol=1 bypass=0" 2n 50p}
    {trtol3_bypass ".option trtol=3 bypass=1" 2n 50p}
    {reltol4_bypass ".option trtol=1 reltol=1e-4 bypass=1" 2n 50p}
    {reltol4 ".option trtol=1 reltol=1e-4 bypass=0" 2n 50p}
    {reltol5 ".option trtol=1 reltol=1e-5 bypass=0" 2n 50p}
}
set interval_ps 3011.0
set limit_interval_ps 1.0
set limit_ta_ps 0.2

set dir $::env(SIGNOFF_DIR)

proc column_deck {name options tmax} {
    global dir interval_ps
    set start [expr {[tdc_sim::first_arm_ns 0] + 20.0}]
    set stop [expr {$start + $interval_ps / 1000.0}]
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set measures [list \
        "meas tran input trig v(xcol.ST1) val=$half rise=1 targ v(xcol.SP1) val=$half rise=1" \
        "meas tran output trig v(xcol.ST2) val=$half rise=1 targ v(xcol.SP2) val=$half rise=1" \
        "echo \"input = \$&input\"" \
        "echo \"output = \$&output\""]
    set end [expr {$start + 80.0}]
    tdc_sim::deck $dir column_$name 0 $end [list $start] [list $stop] \
        {v(xcol.ST1) v(xcol.SP1) v(xcol.ST2) v(xcol.SP2)} $measures [list $options $tmax]
}

# the ta_gain deck with its solver lines and largest step replaced
proc ta_deck {name options tmax} {
    global dir root
    set handle [open [file join $root benches ta_gain.sp]]
    set text [read $handle]
    close $handle
    set include {.include $ROOT/benches/timing_options.sp}
    if {[string first $include $text] < 0} {
        error "ta_gain.sp does not include the timing options"
    }
    set text [string map [list $include $options {$ROOT} $root] $text]
    if {![regsub -line {^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+$} $text "\\1$tmax" text]} {
        error "ta_gain.sp has no .tran line with a largest step"
    }
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""] \n]
    set handle [open [file join $dir ta_$name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

proc ta_run {name} {
    global dir
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b ta_$name.sp > ta_$name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on ta_$name: $message"
    }
    set handle [open [file join $dir ta_$name.log]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^gain = (\S+)$} $text -> gain] || ![string is double -strict $gain]} {
        error "ta_$name printed no gain"
    }
    if {![regexp -line {^cpu_s = (\S+)$} $text -> seconds]} {
        error "ta_$name printed no CPU time"
    }
    return [list [expr {10.0 * $gain}] $seconds]
}

# every run at once, each in its own process
set runs [list $reference {*}$candidates]
set channels {}
foreach run $runs {
    lassign $run name options tmax ta_tmax
    column_deck $name $options $tmax
    ta_deck $name $options $ta_tmax
    # tclsh reading its script from standard input keeps going after an error,
    # so the child catches its own and exits non-zero
    set script [string map [list NAME $name ROOT $root] {
        if {[catch {
        source ROOT/scripts/tdc_sim.tcl
        set record [tdc_sim::run $::env(SIGNOFF_DIR) column_NAME]
        set values [tdc_sim::echoed [dict get $record log]]
        set conversion [lindex [dict get $record conversions] 0]
        if {$conversion eq ""} {
            error "column_NAME: no conversion was captured within the run"
        }
        puts [list [dict get $values input] [dict get $values output] \
            [dict get $conversion crs] [dict get $conversion fine] \
            [dict get $record points] [dict get $record seconds]]
        } message]} {
            puts stderr $message
            exit 1
        }
    }]
    lappend channels $name column [open |[list [info nameofexecutable] << $script 2>@1] r]
}
set ta {}
foreach run $runs {
    dict set ta [lindex $run 0] [ta_run [lindex $run 0]]
}
set column {}
foreach {name kind channel} $channels {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        if {$name eq "reference"} {
            error "the reference column run failed: $output $message"
        }
        puts stderr "column run $name failed: $message"
        continue
    }
    dict set column $name [lindex [split [string trim $output] \n] end]
}

lassign [dict get $column reference] ref_in ref_out ref_crs ref_fine ref_points ref_seconds
lassign [dict get $ta reference] ref_ta ref_ta_seconds
puts [format "reference_input_ps = %.2f" [expr {1e12 * $ref_in}]]
puts [format "reference_output_ps = %.2f" [expr {1e12 * $ref_out}]]
puts [format "reference_code = %d" [expr {16 * $ref_crs - $ref_fine}]]
puts [format "reference_ta10_ps = %.3f" $ref_ta]
puts [format "reference_points = %d" $ref_points]
puts [format "reference_cpu_s = %.1f" $ref_seconds]
puts [format "reference_ta_cpu_s = %.1f" $ref_ta_seconds]
foreach run $candidates {
    set name [lindex $run 0]
    if {![dict exists $column $name]} {
        puts [format "%s_converged = 0" $name]
        continue
    }
    lassign [dict get $column $name] in out crs fine points seconds
    set in_error [expr {1e12 * abs($in - $ref_in)}]
    set out_error [expr {1e12 * abs($out - $ref_out)}]
    lassign [dict get $ta $name] ta_step ta_seconds
    set ta_error [expr {abs($ta_step - $ref_ta)}]
    set same [expr {$crs == $ref_crs && $fine == $ref_fine}]
    puts [format "%s_input_error_ps = %.2f" $name $in_error]
    puts [format "%s_output_error_ps = %.2f" $name $out_error]
    puts [format "%s_same_code = %d" $name $same]
    puts [format "%s_ta10_error_ps = %.3f" $name $ta_error]
    puts [format "%s_points = %d" $name $points]
    puts [format "%s_cpu_s = %.1f" $name $seconds]
    puts [format "%s_ta_cpu_s = %.1f" $name $ta_seconds]
    puts [format "%s_converged = %d" $name [expr {$in_error <= $limit_interval_ps
        && $out_error <= $limit_interval_ps && $same && $ta_error <= $limit_ta_ps}]]
}
