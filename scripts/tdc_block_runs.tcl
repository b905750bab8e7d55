# Block runs of one corner for the column model, as two chains side by side
#
#   tclsh scripts/tdc_block_runs.tcl coarse|fine DIR

namespace eval tdc_block_runs {
    variable here [file dirname [file normalize [info script]]]

    # sampler bisection: probes, the first probe's place after STOPS in
    # ticks, and the first step away from it
    variable probes 5
    variable prior_ticks 0.8
    variable gallop_ps 8.0

    # The seventh ring rise is probed. Its time comes from the normal conversion,
    # which runs the same deck with a warm-up before it, so the probe needs no
    # free-running period of its own.
    variable probe_rise 6

    # intervals of the amplifier and the Vernier line, ps
    variable residues {0 80 160 240}
    variable vernier_interval 500

    # first code edge: two runs of twelve intervals after a warm-up slot
    variable edge_slots 12
    variable edge_rounds 2

    # test-mode slot, ns: three periods and the freeze at ss_1v62_m40 fit in it
    variable test_slot 18
}

source [file join $tdc_block_runs::here tdc_code.tcl]
source [file join $tdc_block_runs::here tdc_blocks.tcl]

proc tdc_block_runs::ps {seconds} {
    return [expr {$seconds * 1e12}]
}

proc tdc_block_runs::spice_time {seconds} {
    return [format %.6gp [expr {$seconds * 1e12}]]
}

proc tdc_block_runs::run_deck {dir name body params waves} {
    file mkdir $dir
    tdc_blocks::deck $dir $name $body $params
    return [tdc_blocks::run $dir $name $waves]
}

# next place of the sampler probe inside [low, high): the prior first, then
# away from it in doubling steps while the bracket stays on one side, then
# the middle
proc tdc_block_runs::next_probe {low high previous prior step} {
    set margin [expr {0.05 * ($high - $low)}]
    if {$previous eq ""} {
        return [expr {min(max($prior, $low + $margin), $high - $margin)}]
    }
    if {$previous == $high && $previous - $low > 2 * $step} {
        return [expr {$previous - $step}]
    }
    if {$previous == $low && $high - $previous > 2 * $step} {
        return [expr {$previous + $step}]
    }
    return [expr {($low + $high) / 2.0}]
}

# Coarse path: test mode, a normal conversion, then the sampler bisection

proc tdc_block_runs::coarse {dir} {
    variable test_slot
    variable probes
    variable prior_ticks
    variable gallop_ps
    variable probe_rise
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set cpu {}

    # test mode
    lassign [run_deck [file join $dir testmode] testmode testmode [dict create slot ${test_slot}n] \
        testmode.txt] waves seconds
    dict set cpu testmode $seconds
    set slot [expr {$test_slot * 1e-9}]

    # A test mode that fails is reported after the normal-mode runs, so that their figures stand.
    set test_failure ""
    if {[catch {tdc_blocks::testmode $waves $level $slot} test]} {
        set test_failure "test mode: $test"
    }
    set first [tdc_blocks::phase_rises $waves $level [tdc_blocks::first_rise $waves WIN $level 0 $slot] $slot]
    if {[llength $first] < 8} {
        error "the ring rose [llength $first] times in the first test slot, too few for a tick estimate"
    }
    set tau [expr {([lindex $first 7 0] - [lindex $first 0 0]) / 7.0}]

    # normal conversion after a warm-up, the STOP five periods and a half after the first tick
    set win_start [expr {[lindex $first 0 0] - [tdc_blocks::first_rise $waves WIN $level 0 $slot]}]
    set t_start [expr {3.5e-9 + 20 * $tau + 4e-9}]
    set t_stop [expr {$t_start + $win_start + 0.5e-9 + 44 * $tau}]
    set t_end [expr {$t_stop + 18 * $tau + 0.5e-9}]
    set params [dict create warm 1 t_start [spice_time $t_start] t_stop [spice_time $t_stop] \
        t_end [spice_time $t_end]]
    lassign [run_deck [file join $dir normal] normal normal $params normal.txt] waves seconds
    dict set cpu normal $seconds
    set from [expr {$t_start - 0.5e-9}]
    set normal [tdc_blocks::normal $waves $level $from]
    if {[dict get $normal first_phase] != 0} {
        error "the ring started with PH[dict get $normal first_phase], where the model starts with PH0"
    }
    set ticks [dict get $normal ticks]
    set t_node [tdc_blocks::first_rise $waves STOP $level $from]
    set t_clock [expr {$t_node + [dict get $normal stops_delay]}]
    set input_delay [expr {$t_node - $t_stop}]
    set rises [lmap rise [tdc_blocks::phase_rises $waves $level $from] {
        expr {[lindex $rise 0] < $t_clock ? $rise : [continue]}}]
    set probed [lindex $rises $probe_rise 0]
    set low [dict get $normal sample_low]
    set high [dict get $normal sample_high]
    set tick_mean [expr {[tcl::mathop::+ {*}$ticks] / 8.0}]
    set prior [expr {[dict get $normal stops_delay] + $prior_ticks * $tick_mean}]

    # sampler bisection
    set shift 0.0
    set shifts {}
    set previous ""
    set step [expr {$gallop_ps * 1e-12}]
    set probe_cpu 0.0
    for {set i 1} {$i <= $probes} {incr i} {
        set s [next_probe $low $high $previous $prior $step]
        if {$previous ne "" && $s != ($low + $high) / 2.0} {
            set step [expr {2 * $step}]
        }
        set t_stop [expr {$probed + $shift - $s - $input_delay}]
        set t_end [expr {$t_stop + [dict get $normal stops_delay] + 4 * $tick_mean}]
        set params [dict create warm 0 t_start [spice_time $t_start] t_stop [spice_time $t_stop] \
            t_end [spice_time $t_end]]
        lassign [run_deck [file join $dir probe$i] normal normal $params normal.txt] waves seconds
        set probe_cpu [expr {$probe_cpu + $seconds}]

        # The probe has no warm-up, and its ring runs a few ps apart from the conversion's. The
        # conversion's rises are moved onto the probe's own two ticks before the probed one, and
        # the next probe is placed with this shift.
        set t_stop [tdc_blocks::first_rise $waves STOP $level $from]
        set own [tdc_blocks::phase_rises $waves $level $from]
        set shift [expr {[lindex $own $probe_rise-2 0] - [lindex $rises $probe_rise-2 0]}]
        lappend shifts $shift
        set moved [lmap rise $rises {list [expr {[lindex $rise 0] + $shift}] [lindex $rise 1]}]
        set state [tdc_blocks::state_at $waves SMP [expr {$t_end - 1e-12}] $level]
        set tick [tdc_blocks::probe_tick $moved $t_stop $state [expr {$t_stop + $high}]]
        set low [expr {max($low, [dict get $tick low])}]
        set high [expr {min($high, [dict get $tick high])}]
        if {$high <= $low} {
            error "sampler probe $i closed the bracket on sample from both sides"
        }
        set previous [expr {[dict get $tick low] >= $low ? $low : $high}]
        if {abs([dict get $tick low] - $low) > 1e-15 && abs([dict get $tick high] - $high) > 1e-15} {
            error "sampler probe $i did not move the bracket on sample"
        }
    }
    dict set cpu probes $probe_cpu

    # The samplers' kick slows the ring after their clock, so a late tick reaches SP1 later than
    # the free-running schedule says. The offset is taken at the kick's mean over the residue
    # range (ticks from sample to sample plus a tick after STOP), not at the conversion's tick.
    set sample [expr {($low + $high) / 2.0}]
    set kicks [concat [list {0.0 0.0}] [dict get $normal kicks]]
    set first_tick [expr {$sample - [dict get $normal stops_delay]}]
    set last_tick [expr {$first_tick + $tick_mean}]
    set tick_after [dict get $normal tick_after_clock]
    set kick_mean [tdc_blocks::curve_mean $kicks $first_tick $last_tick]
    set kick_tick [tdc_blocks::curve_mean $kicks $tick_after $tick_after 0]
    set kick_span [expr {[tdc_blocks::curve_mean $kicks $last_tick $last_tick 0] \
        - [tdc_blocks::curve_mean $kicks $first_tick $first_tick 0]}]
    set residue_offset [expr {[dict get $normal residue_offset] - $kick_tick + $kick_mean}]

    set result [dict create \
        ring_start [ps [dict get $normal ring_start]] win_start [ps $win_start] \
        sample [ps $sample] residue_offset [ps $residue_offset] freeze [ps [dict get $normal freeze]]]
    for {set k 0} {$k < 8} {incr k} {
        dict set result tick_$k [ps [lindex $ticks $k]]
    }
    set notes [dict create sample_bracket_ps [ps [expr {$high - $low}]] \
        probe_shift_ps [ps [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]] \
        stops_delay_ps [ps [dict get $normal stops_delay]] \
        residue_offset_at_tick_ps [ps [dict get $normal residue_offset]] \
        residue_kick_span_ps [ps $kick_span]]
    if {$test_failure eq ""} {
        foreach name {tm_offset tm_pair_offset dither_step} {
            dict set result $name [ps [dict get $test $name]]
        }
        dict set notes test_first_shift_ps [ps [dict get $test first_shift]]
    }
    return [dict create params $result cpu $cpu notes $notes failure $test_failure]
}

# Fine path: amplifier, Vernier line, then the first code edge

proc tdc_block_runs::fine {dir} {
    variable residues
    variable vernier_interval
    variable edge_slots
    variable edge_rounds
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set cpu {}

    set params [dict create]
    foreach r $residues j {0 1 2 3} {
        dict set params r$j ${r}p
    }
    lassign [run_deck [file join $dir amplifier] amplifier amplifier $params amplifier.txt] waves seconds
    dict set cpu amplifier $seconds
    set amplifier [tdc_blocks::amplifier $waves $level [llength $residues]]

    lassign [run_deck [file join $dir vernier] vernier vernier [dict create t_a ${vernier_interval}p] \
        vernier.txt] waves seconds
    dict set cpu vernier $seconds
    set vernier [tdc_blocks::vernier $waves $level]

    # The line's code places the first edge within one step; each round then
    # spreads twelve intervals over the bracket.
    set step [dict get $vernier vernier_step]
    set code [dict get $vernier code]
    set interval [dict get $vernier interval]
    set low [expr {$interval - $code * $step - 0.25 * $step}]
    set high [expr {$interval - ($code - 1) * $step + 0.25 * $step}]
    set edge_cpu 0.0
    for {set round 1} {$round <= $edge_rounds} {incr round} {
        set params [dict create slot 3n d0 0]
        for {set j 0} {$j < $edge_slots} {incr j} {
            dict set params d[expr {$j + 1}] [spice_time [expr {$low + ($high - $low) * ($j + 0.5) / $edge_slots}]]
        }
        lassign [run_deck [file join $dir edge$round] vernier_edge vernier_edge $params vernier_edge.txt] \
            waves seconds
        set edge_cpu [expr {$edge_cpu + $seconds}]
        lassign [tdc_blocks::vernier_edge $waves $level 3e-9 [expr {$edge_slots + 1}]] found_low found_high

        # the ends of a bracket that earlier runs measured still hold
        if {$round > 1 || $found_low ne ""} {
            set low [expr {$found_low eq "" ? $low : $found_low}]
        } else {
            error "every interval of the first round read a 1: the first code edge lies below them"
        }
        if {$round > 1 || $found_high ne ""} {
            set high [expr {$found_high eq "" ? $high : $found_high}]
        } else {
            error "every interval of the first round read a 0: the first code edge lies above them"
        }
    }
    dict set cpu edge $edge_cpu

    return [dict create cpu $cpu failure "" \
        params [dict create ta_gain [dict get $amplifier ta_gain] ta_offset [ps [dict get $amplifier ta_offset]] \
            ta_delay [ps [dict get $amplifier ta_delay]] vernier_step [ps $step] \
            vernier_offset [ps [expr {($low + $high) / 2.0}]] done [ps [dict get $vernier done]]] \
        notes [dict create edge_bracket_ps [ps [expr {$high - $low}]] vernier_code [dict get $vernier code] \
            step_low_ps [ps [dict get $vernier step_low]] step_high_ps [ps [dict get $vernier step_high]]]]
}

# Both chains at once in child processes. Returns the parameters, the CPU
# seconds of each deck and the chains' notes.
proc tdc_block_runs::measure {top} {
    variable here
    set children {}
    foreach chain {coarse fine} {
        set dir [file join $top $chain]
        file mkdir $dir
        file delete [file join $dir result.tcl]
        dict set children $chain [open |[list [info nameofexecutable] [file join $here tdc_block_runs.tcl] \
            $chain $dir 2>@1] r]
    }
    set failed {}
    dict for {chain channel} $children {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            puts "$chain block runs failed: [string trim $output] $message"
            lappend failed $chain
        }
    }
    if {[llength $failed]} {
        error "block runs failed: $failed"
    }
    set params [dict create]
    set cpu [dict create]
    set notes [dict create]
    set failures {}
    foreach chain {coarse fine} {
        set path [file join $top $chain result.tcl]
        if {![file exists $path]} {
            error "the $chain chain left no result"
        }
        source $path
        set params [dict merge $params [dict get $result params]]
        set cpu [dict merge $cpu [dict get $result cpu]]
        set notes [dict merge $notes [dict get $result notes]]
        if {[dict get $result failure] ne ""} {
            lappend failures [dict get $result failure]
        }
    }
    set blocks [dict create params $params cpu $cpu notes $notes]
    if {[llength $failures]} {
        # what was measured is printed before the bench stops
        dict for {name value} $params {
            puts [format "%s = %.4f" $name $value]
        }
        dict for {deck seconds} $cpu {
            puts [format "cpu_%s_s = %.1f" $deck $seconds]
        }
        error [join $failures "; "]
    }
    return $blocks
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv chain dir
    if {$chain ni {coarse fine}} {
        error "usage: tdc_block_runs.tcl coarse|fine DIR"
    }
    set result [tdc_block_runs::$chain $dir]
    set handle [open [file join $dir result.tcl] w]
    puts $handle [list set result $result]
    close $handle
}
