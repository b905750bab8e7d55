# Whole-column runs on the rig of benches/near_tick_rig.sp: decks, a runner that keeps
# several ngspice runs going, and the readout of one conversion

namespace eval tdc_rig {
    namespace export default_jobs bench_jobs deck normal_sources run_all readout
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # every source of the rig; a deck that names none of them holds it at 0 V
    variable rig_sources {frst_src arm_src start_src stop_src tm_src sel0_src sel1_src sel2_src
        same_src dith0_src dith1_src win_src}

    # FRST falls and ARM rises here in a normal-mode deck, ns
    variable arm_ns 2.0
}

# runs at once: one a core while each can have 2 GB, since one run holds about 1.6 GB
proc tdc_rig::default_jobs {} {
    set cores [exec env -u OMP_NUM_THREADS nproc]
    set handle [open /proc/meminfo]
    set text [read $handle]
    close $handle
    if {![regexp -line {^MemAvailable:\s+(\d+) kB$} $text - available]} {
        error "/proc/meminfo gives no MemAvailable"
    }
    return [expr {max(1, min($cores, $available / 2000000))}]
}

# The runs at once for a bench called as "BENCH.tcl CORNERS [JOBS]": JOBS, or one a core as
# memory allows for 0 or none. A corner outside CORNERS ends the bench with exit 1 and a line
# that names the make target which runs it.
proc tdc_rig::bench_jobs {argv bench target} {
    if {[lindex $argv 0] eq ""} {
        error "usage: $bench.tcl CORNERS \[JOBS\]"
    }
    set jobs [lindex $argv 1]
    if {$jobs eq "" || $jobs == 0} {
        set jobs [default_jobs]
    } elseif {![string is entier -strict $jobs] || $jobs < 0} {
        error "JOBS must be a count, not \"$jobs\""
    }
    if {$::env(SIGNOFF_CORNER) ni [split [lindex $argv 0] ,]} {
        puts stderr "the $bench runs at $::env(SIGNOFF_CORNER) are made by make $target, not in CI: one corner costs one to three CPU-hours"
        exit 1
    }
    return $jobs
}

# nodes that every deck saves: the pins and the residue block's outputs
proc tdc_rig::saves {} {
    set saves {v(START) v(STOP) v(WIN) v(xcol.STOPS) v(xcol.ST1) v(xcol.SP1) v(DONE)}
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
    return $saves
}

# Sources of a normal conversion: FRST falls and ARM rises at arm_ns, START at start_ns
# and STOP stop_ps after it ("" for none). Edges of 100 ps into the rig's input buffers.
proc tdc_rig::normal_sources {start_ns stop_ps} {
    variable arm_ns
    set sources [dict create \
        frst_src [format "pwl(0 {vdd} %gn {vdd} %gn 0)" $arm_ns [expr {$arm_ns + 0.1}]] \
        arm_src [format "pwl(0 0 %gn 0 %gn {vdd})" $arm_ns [expr {$arm_ns + 0.1}]] \
        start_src [format "pwl(0 0 %gn 0 %gn {vdd})" $start_ns [expr {$start_ns + 0.1}]]]
    if {$stop_ps ne ""} {
        set stop [format "%.4fp" [expr {$start_ns * 1000.0 + $stop_ps}]]
        dict set sources stop_src "pwl(0 0 $stop 0 {$stop + 100p} {vdd})"
    }
    return $sources
}

# Writes dir/name.sp: the rig at the corner's header and netlist, the given sources (a dict
# of source node and SPICE value, 0 V for a source not given), a transient to end_ns, and every
# saved node in name.txt.
proc tdc_rig::deck {dir name sources end_ns} {
    variable root
    variable rig_sources
    dict for {node value} $sources {
        if {$node ni $rig_sources} {
            error "the rig has no source $node"
        }
    }
    file mkdir $dir
    set handle [open [file join $root benches near_tick_rig.sp]]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set handle [open [file join $dir near_tick_rig.sp] w]
    puts -nonewline $handle $text
    close $handle

    set saves [saves]
    set lines [list \
        "potter-tdc rig run $name" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"" \
        ".include \"[file join $dir near_tick_rig.sp]\"" \
        ".include \"[file join $root benches timing_options.sp]\"" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0"]
    foreach node $rig_sources {
        set value [expr {[dict exists $sources $node] ? [dict get $sources $node] : 0}]
        lappend lines "v$node $node 0 $value"
    }
    lappend lines \
        ".save [join $saves { }]" \
        [format ".tran 20p %.4fn 0 20p" $end_ns] \
        ".control" \
        "run" \
        "rusage all" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt [join $saves { }]" \
        ".endc" \
        ".end"
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs decks {dir name} at most jobs at a time. Returns {waves cpu_s} for each, in order.
proc tdc_rig::run_all {decks jobs} {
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
            fileevent $channel readable [list set ::tdc_rig::done $channel]
        }
        vwait ::tdc_rig::done
        set channel $::tdc_rig::done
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

# The column's outputs at time t: coarse count C as the controller forms it (one wrap), fine
# count F, and whether DONE is high
proc tdc_rig::readout {waves t level} {
    set count 0
    for {set k 0} {$k < 5} {incr k} {
        if {[tdc_blocks::level_at $waves CNT$k $t] > $level} {
            incr count [expr {1 << $k}]
        }
    }
    set c [tdc_code::coarse 0 $count [tdc_blocks::state_at $waves PH $t $level] \
        [tdc_blocks::state_at $waves SMP $t $level]]
    set word 0
    for {set k 0} {$k < 24} {incr k} {
        if {[tdc_blocks::level_at $waves VT$k $t] > $level} {
            incr word [expr {1 << $k}]
        }
    }
    return [dict create c $c f [tdc_code::ones $word] done [expr {[tdc_blocks::level_at $waves DONE $t] > $level}]]
}
