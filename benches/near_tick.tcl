# Whole-column conversions with STOP a few ps before a ring tick
#
#   tclsh benches/near_tick.tcl CORNERS [JOBS]
set root [pwd]
foreach script {tdc_blocks tdc_code tdc_figures tdc_rig} {
    source [file join $root scripts $script.tcl]
}

# FRST falls and ARM rises at 2 ns, START comes 25 ns later
set start_ns 27.0

# the tick between coarse counts 15 and 16, the 16th ring rise after START
set tick_rise 15

# boundary search: a free-running ring, then rounds of short runs. The first round's STOP
# times lie 1.75 to 3.25 ticks before the tick (both from the sources' edges), inside one tick
# of the boundary, which the input buffers, the STOP-to-STOPS delay and the samplers' decision
# point after STOPS put 2.4 to 2.6 ticks before it at tt_1v80_27, ss_1v62_125 and ff_1v98_m40.
set locate_points 8
set locate_rounds 4
set locate_first {1.75 3.25}
set short_after_ns 2.0

# conversions, ps before the boundary; the first is the reference
set offsets {20 6 4 2 1 0.5}
set convert_after_ns 16.0

set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set cpu 0.0

# the phase after the last one the samplers saw risen
proc stop_phase {waves} {
    global level
    lassign [tdc_blocks::wave $waves SMP0] times
    return [expr {([tdc_code::phase [tdc_blocks::state_at $waves SMP [lindex $times end] $level]] + 1) % 8}]
}

set jobs [tdc_rig::bench_jobs $argv near_tick near-tick]
set top $::env(SIGNOFF_DIR)

# free-running ring: the rise of the tick and the mean tick
set dir [file join $top free]
tdc_rig::deck $dir free [tdc_rig::normal_sources $start_ns ""] [expr {$start_ns + 6.0}]
lassign [lindex [tdc_rig::run_all [list [list $dir free]] $jobs] 0] waves seconds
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
        tdc_rig::deck $dir short [tdc_rig::normal_sources $start_ns $stop] \
            [expr {$start_ns + $stop / 1000.0 + $short_after_ns}]
        lappend decks [list $dir short]
    }
    set below {}
    set above {}
    foreach stop $stops result [tdc_rig::run_all $decks $jobs] {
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
    tdc_rig::deck $dir convert [tdc_rig::normal_sources $start_ns $stop] \
        [expr {$start_ns + $stop / 1000.0 + $convert_after_ns}]
    lappend decks [list $dir convert]
}
set codes {}
set residues {}
foreach offset $offsets result [tdc_rig::run_all $decks $jobs] {
    lassign $result waves seconds
    set cpu [expr {$cpu + $seconds}]
    lassign [tdc_blocks::wave $waves DONE] times
    set out [tdc_rig::readout $waves [lindex $times end] $level]
    if {![dict get $out done]} {
        error "no DONE $convert_after_ns ns after STOP at $offset ps before the boundary"
    }
    set c [dict get $out c]
    set f [dict get $out f]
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
