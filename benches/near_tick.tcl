# Whole-column conversions with STOP a few ps before a ring tick
#
#   tclsh benches/near_tick.tcl CORNERS [JOBS]
set root [pwd]
foreach script {tdc_blocks tdc_code tdc_figures} {
    source [file join $root scripts $script.tcl]
}

# FRST falls and ARM rises at 2 ns, START comes 25 ns later
set start_ns 27.0

# the tick between coarse counts 15 and 16, the 16th ring rise after START
set tick_rise 15

# boundary search: a free-running ring, then rounds of short runs
set locate_points 8
set locate_rounds 4
set locate_first {2.25 3.5}
set short_after_ns 2.0

# conversions, ps before the boundary; the first is the reference
set offsets {20 6 4 2 1 0.5}
set convert_after_ns 16.0

# runs at once: JOBS, or one a core while each can have 2 GB, since one run holds about 1.6 GB
proc default_jobs {} {
    set cores [exec env -u OMP_NUM_THREADS nproc]
    set handle [open /proc/meminfo]
    set text [read $handle]
    close $handle
    if {![regexp -line {^MemAvailable:\s+(\d+) kB$} $text - available]} {
        error "/proc/meminfo gives no MemAvailable"
    }
    return [expr {max(1, min($cores, $available / 2000000))}]
}

proc deck {dir name stop_ps end_ns} {
    global root start_ns
    file mkdir $dir
    set rig [open [file join $root benches near_tick_rig.sp]]
    set text [string map [list {$ROOT} $root] [read $rig]]
    close $rig
    set handle [open [file join $dir near_tick_rig.sp] w]
    puts -nonewline $handle $text
    close $handle

    set saves {v(START) v(STOP) v(xcol.STOPS) v(xcol.ST1) v(xcol.SP1) v(DONE)}
    foreach prefix {PH SMP} {
        for {set k 0} {$k < 8} {incr k} {
            lappend saves "v($prefix$k)"
        }
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend saves "v(CNT$k)"
    }
    for {set k 0} {$k < 24} {incr k} {
        lappend saves "v(VT$k)"
    }
    set stop [expr {$stop_ps eq "" ? "" : [format "%.4fp" [expr {$start_ns * 1000.0 + $stop_ps}]]}]
    set lines [list \
        "potter-tdc near-tick conversion $name" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"" \
        ".include \"[file join $dir near_tick_rig.sp]\"" \
        ".include \"[file join $root benches timing_options.sp]\"" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vfrst frst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)" \
        "varm arm_src 0 pwl(0 0 2n 0 2.1n {vdd})" \
        "vstart start_src 0 pwl(0 0 ${start_ns}n 0 [expr {$start_ns + 0.1}]n {vdd})" \
        [expr {$stop eq "" ? "vstop stop_src 0 0" : "vstop stop_src 0 pwl(0 0 $stop 0 {$stop + 100p} {vdd})"}] \
        ".save [join $saves { }]" \
        [format ".tran 20p %.4fn 0 20p" $end_ns] \
        ".control" \
        "run" \
        "rusage all" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt [join $saves { }]" \
        ".endc" \
        ".end"]
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs decks {dir name} at most $jobs at a time. Returns {waves cpu_s} for each.
proc run_all {decks} {
    global jobs
    set pending $decks
    set running {}
    set results [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            lassign [lindex $pending 0] dir name
            set pending [lrange $pending 1 end]
            set channel [open |[list sh -c "cd [list $dir] && exec ngspice -b $name.sp > $name.log 2>&1"] r]
            fconfigure $channel -blocking 0
            dict set running $channel [list $dir $name]
            fileevent $channel readable [list set ::done $channel]
        }
        vwait ::done
        set channel $::done
        read $channel
        if {![eof $channel]} {
            continue
        }
        lassign [dict get $running $channel] dir name
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            error "ngspice failed on $dir/$name: $message"
        }
        set handle [open [file join $dir $name.log]]
        set text [read $handle]
        close $handle
        if {[regexp -line {^(Error|ERROR).*$} $text line]} {
            error "ngspice reported in $dir/$name: $line"
        }
        set times [regexp -all -inline {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text]
        if {[llength $times] == 0} {
            error "$dir/$name: the log has no rusage report"
        }
        dict set results [list $dir $name] \
            [list [tdc_blocks::read_waves [file join $dir $name.txt]] [lindex $times end]]
    }
    return [lmap deck $decks {dict get $results $deck}]
}

set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set cpu 0.0

# the phase after the last one the samplers saw risen
proc stop_phase {waves} {
    global level
    lassign [tdc_blocks::wave $waves SMP0] times
    return [expr {([tdc_code::phase [tdc_blocks::state_at $waves SMP [lindex $times end] $level]] + 1) % 8}]
}

if {[lindex $argv 0] eq ""} {
    error "usage: near_tick.tcl CORNERS \[JOBS\]"
}
set jobs [lindex $argv 1]
if {$jobs eq "" || $jobs == 0} {
    set jobs [default_jobs]
} elseif {![string is entier -strict $jobs] || $jobs < 0} {
    error "JOBS must be a count, not \"$jobs\""
}
if {$::env(SIGNOFF_CORNER) ni [split [lindex $argv 0] ,]} {
    puts stderr "the near-tick runs at $::env(SIGNOFF_CORNER) are made by make near-tick, not in CI: one corner costs about two CPU-hours"
    exit 1
}
set top $::env(SIGNOFF_DIR)

# free-running ring: the rise of the tick and the mean tick
set dir [file join $top free]
deck $dir free "" [expr {$start_ns + 6.0}]
lassign [lindex [run_all [list [list $dir free]]] 0] waves seconds
set cpu [expr {$cpu + $seconds}]
set t_start [tdc_blocks::first_rise $waves START $level]
set rises [tdc_blocks::phase_rises $waves $level $t_start]
if {[llength $rises] <= $tick_rise + 1} {
    error "the ring rose [llength $rises] times in 6 ns after START"
}
if {[lindex $rises 0 1] != 0} {
    error "the ring started with PH[lindex $rises 0 1]"
}
lassign [lindex $rises $tick_rise] t_tick phase
set tau [expr {($t_tick - [lindex $rises 0 0]) / double($tick_rise)}]
set tick_ps [expr {($t_tick - $start_ns * 1e-9) * 1e12}]
set tau_ps [expr {$tau * 1e12}]
set boundary_phase [expr {($phase + 1) % 8}]

# STOP below the boundary leaves PH[phase] for SP1, at or above it the next phase
lassign $locate_first first last
set low [expr {$tick_ps - $last * $tau_ps}]
set high [expr {$tick_ps - $first * $tau_ps}]
set low_known 0
set high_known 0
set round 0
set rounds_left $locate_rounds
while {$rounds_left > 0} {
    if {[incr round] > 2 * $locate_rounds} {
        error "the boundary was not bracketed in [expr {$round - 1}] rounds"
    }
    set stops {}
    for {set i 0} {$i < $locate_points} {incr i} {
        lappend stops [expr {$low + ($high - $low) * ($i + ($low_known ? 1 : 0)) / \
            ($locate_points - 1 + $low_known + $high_known)}]
    }
    set decks {}
    foreach stop $stops {
        set dir [file join $top locate$round [format %.4f $stop]]
        deck $dir short $stop [expr {$start_ns + $stop / 1000.0 + $short_after_ns}]
        lappend decks [list $dir short]
    }
    set below {}
    set above {}
    foreach stop $stops result [run_all $decks] {
        lassign $result waves seconds
        set cpu [expr {$cpu + $seconds}]
        set p [stop_phase $waves]
        if {$p == $phase} {
            lappend below $stop
        } elseif {$p == $boundary_phase} {
            lappend above $stop
        } else {
            error "STOP at $stop ps left PH$p for SP1, neither PH$phase nor PH$boundary_phase"
        }
    }
    if {$low_known} {
        lappend below $low
    }
    if {$high_known} {
        lappend above $high
    }
    if {[llength $below] && [llength $above] && [tcl::mathfunc::max {*}$below] > [tcl::mathfunc::min {*}$above]} {
        error "the coarse count fell as STOP moved later in round $round"
    }
    if {[llength $below] == 0} {
        set span [expr {$high - $low}]
        set high $low
        set high_known 1
        set low [expr {$low - $span}]
        set low_known 0
        continue
    }
    if {[llength $above] == 0} {
        set span [expr {$high - $low}]
        set low $high
        set low_known 1
        set high [expr {$high + $span}]
        set high_known 0
        continue
    }
    set low [tcl::mathfunc::max {*}$below]
    set high [tcl::mathfunc::min {*}$above]
    set low_known 1
    set high_known 1
    incr rounds_left -1
}
puts [format "tick_ps = %.3f" $tick_ps]
puts [format "tau_ps = %.3f" $tau_ps]
puts [format "boundary_ps = %.4f" $low]
puts [format "boundary_bracket_ps = %.4f" [expr {$high - $low}]]

# conversions below the boundary
set decks {}
foreach offset $offsets {
    set stop [expr {$low - $offset}]
    set dir [file join $top [format "convert_%s" $offset]]
    deck $dir convert $stop [expr {$start_ns + $stop / 1000.0 + $convert_after_ns}]
    lappend decks [list $dir convert]
}
set codes {}
set residues {}
foreach offset $offsets result [run_all $decks] {
    lassign $result waves seconds
    set cpu [expr {$cpu + $seconds}]
    lassign [tdc_blocks::wave $waves DONE] times
    set end [lindex $times end]
    if {[tdc_blocks::level_at $waves DONE $end] < $level} {
        error "no DONE $convert_after_ns ns after STOP at $offset ps before the boundary"
    }
    set count 0
    for {set k 0} {$k < 5} {incr k} {
        if {[tdc_blocks::level_at $waves CNT$k $end] > $level} {
            incr count [expr {1 << $k}]
        }
    }
    set c [tdc_code::coarse 0 $count [tdc_blocks::state_at $waves PH $end $level] \
        [tdc_blocks::state_at $waves SMP $end $level]]
    set word 0
    for {set k 0} {$k < 24} {incr k} {
        if {[tdc_blocks::level_at $waves VT$k $end] > $level} {
            incr word [expr {1 << $k}]
        }
    }
    set f [tdc_code::ones $word]
    if {$c != $tick_rise} {
        error "STOP $offset ps before the boundary gave coarse count $c, not $tick_rise"
    }
    set t_stop [tdc_blocks::first_rise $waves STOP $level]
    set residue [expr {1e12 * ([tdc_blocks::first_rise $waves xcol.SP1 $level $t_stop] \
        - [tdc_blocks::first_rise $waves xcol.ST1 $level $t_stop])}]
    lappend codes [expr {-$f}]
    lappend residues $residue
    puts [format "fine_%s = %d" $offset $f]
    puts [format "residue_%s_ps = %.2f" $offset $residue]
}

# The code is W(C) - F + F0 with C the same at every point, so it moves as -F.
puts "code_fall_lsb = [tdc_figures::code_fall $codes]"

# SP1 against the tick: the residue should shrink with the STOP step
set reference [lindex $residues 0]
set late 0.0
foreach offset $offsets residue $residues {
    set late [expr {max($late, $residue - ($reference - ([lindex $offsets 0] - $offset)))}]
}
puts [format "sp1_late_ps = %.2f" $late]
puts [format "cpu_s = %.1f" $cpu]
