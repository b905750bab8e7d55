# Block runs for the column model: decks, edge times and the parameter file

namespace eval tdc_blocks {
    namespace export deck run read_waves crossings rises first_rise level_at phase_rises ticks \
        schedule state_at stop_tick probe_tick normal testmode amplifier vernier vernier_edge \
        edge_bracket curve_mean line_fit write_params read_params
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # names the parameter file must hold, in the order it is written
    variable names {tick_0 tick_1 tick_2 tick_3 tick_4 tick_5 tick_6 tick_7 ring_start win_start
        sample residue_offset freeze tm_offset tm_pair_offset dither_step ta_gain ta_offset ta_delay
        vernier_step vernier_offset done}
}

# running the decks

# A copy of a project file in dir with $ROOT resolved, and the same for every
# file it includes that names $ROOT itself. Returns the copy's path.
proc tdc_blocks::resolved {path dir} {
    variable root
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)$} $line - relative]} {
            set target [file join $root $relative]
            set handle [open $target]
            set inner [read $handle]
            close $handle
            if {[string first {$ROOT} $inner] >= 0} {
                set line ".include [resolved $target $dir]"
            }
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    set copy [file join $dir [file tail $path]]
    set handle [open $copy w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $copy
}

# Deck of one run: the body's title line, the corner's header and netlist, the
# kit's cells, the given parameters (a dict of name and SPICE value), then the
# body. Returns the deck's path.
proc tdc_blocks::deck {dir name body params} {
    variable root
    set body_copy [resolved [file join $root benches model $body.sp] $dir]
    set handle [open $body_copy]
    set lines [split [read $handle] \n]
    close $handle
    file delete $body_copy
    set deck [list [lindex $lines 0] \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""]
    dict for {key value} $params {
        lappend deck ".param $key=$value"
    }
    lappend deck {*}[lrange $lines 1 end]
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return $path
}

# Runs a deck in its folder and returns {waves cpu_s}. The deck writes its
# waves with wrdata into the file given, and its CPU seconds with
# scripts/cpu_seconds.tcl.
proc tdc_blocks::run {dir name waves} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "ngspice reported in $name: $line"
    }
    if {![regexp -line {^cpu_s = ([0-9.]+)$} $text - cpu]} {
        error "$name: the log has no cpu_s line"
    }
    return [list [read_waves [file join $dir $waves]] $cpu]
}

# wrdata output with one time column and a header of names, as a dict of
# name -> {times values}
proc tdc_blocks::read_waves {path} {
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $handle
        error "$path: expected a header starting with time, got \"$header\""
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $count} {
            close $handle
            error "$path:$number: [llength $fields] fields where the header has $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} {
                close $handle
                error "$path:$number: \"$value\" is not a number"
            }
            lset columns $i end+1 $value
        }
    }
    close $handle
    set times [lindex $columns 0]
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    set waves [dict create]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        # v(ph0) and PH0 name the same node
        regexp {^v\((.*)\)$} $name - name
        dict set waves [string tolower $name] [list $times $column]
    }
    return $waves
}

proc tdc_blocks::wave {waves name} {
    set key [string tolower $name]
    if {![dict exists $waves $key]} {
        error "no waveform of $name"
    }
    return [dict get $waves $key]
}

# Crossings of level as {time direction}, direction 1 rising and -1 falling,
# each placed by straight interpolation between the two simulated points
proc tdc_blocks::crossings {wave level} {
    lassign $wave times values
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set above [expr {$v > $level}]
        if {$above != ($previous_v > $level)} {
            set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            lappend edges [list $at [expr {$above ? 1 : -1}]]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

# rising crossings of a node, times only
proc tdc_blocks::rises {waves name level} {
    set times {}
    foreach edge [crossings [wave $waves $name] $level] {
        if {[lindex $edge 1] > 0} {
            lappend times [lindex $edge 0]
        }
    }
    return $times
}

# first rising crossing of a node within [from, to)
proc tdc_blocks::first_rise {waves name level {from -1e99} {to 1e99}} {
    foreach t [rises $waves $name $level] {
        if {$t >= $from && $t < $to} {
            return $t
        }
    }
    error "$name does not rise between [format %.4g $from] and [format %.4g $to] s"
}

# level of a node at time t, between the simulated points either side
proc tdc_blocks::level_at {waves name t} {
    lassign [wave $waves $name] times values
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    if {$t < $previous_t || $t > [lindex $times end]} {
        error "$name has no value at [format %.4g $t] s"
    }
    foreach time $times v $values {
        if {$time >= $t} {
            if {$time == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $v
    }
}

# ring phases

# Rises of PH0 to PH7 within [from, to), as time-ordered {time phase}
proc tdc_blocks::phase_rises {waves level {from -1e99} {to 1e99}} {
    set all {}
    for {set k 0} {$k < 8} {incr k} {
        foreach t [rises $waves ph$k $level] {
            if {$t >= $from && $t < $to} {
                lappend all [list $t $k]
            }
        }
    }
    return [lsort -real -index 0 $all]
}

# Mean spacing tick_k from the rise of PH[k-1] to that of PH[k], over the given
# rises after the first eight (the start-up period). Every tick needs at least
# periods spacings, and the phases must rise in order.
proc tdc_blocks::ticks {rises {periods 4}} {
    set rises [lrange $rises 8 end]
    set sums [lrepeat 8 0.0]
    set counts [lrepeat 8 0]
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lassign $a ta ka
        lassign $b tb kb
        if {$kb != ($ka + 1) % 8} {
            error "PH$kb rose after PH$ka at [format %.4g $tb] s: the phases are out of order"
        }
        lset sums $kb [expr {[lindex $sums $kb] + $tb - $ta}]
        lset counts $kb [expr {[lindex $counts $kb] + 1}]
    }
    set ticks {}
    foreach sum $sums count $counts {
        if {$count < $periods} {
            error "the ring ran free for [tcl::mathfunc::min {*}$counts] periods after start-up, not $periods"
        }
        lappend ticks [expr {$sum / $count}]
    }
    return $ticks
}

# Rise times the free-running ring would give after the rise {t k}, count of them
proc tdc_blocks::schedule {last ticks count} {
    lassign $last t k
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        set k [expr {($k + 1) % 8}]
        set t [expr {$t + [lindex $ticks $k]}]
        lappend times [list $t $k]
    }
    return $times
}

# ring state of eight nodes named prefix0 to prefix7 at time t, bit k for node k
proc tdc_blocks::state_at {waves prefix t level} {
    set state 0
    for {set k 0} {$k < 8} {incr k} {
        if {[level_at $waves $prefix$k $t] > $level} {
            set state [expr {$state | (1 << $k)}]
        }
    }
    return $state
}

# The tick the samplers left for SP1 and the bracket it gives on sample. The
# samplers' state names the last phase they saw risen, p, and the tick is the
# last rise of PH[p+1] before SP1. The model's edges are those of the free-
# running ring, so both ticks of the bracket come from the schedule that
# continues the rises before the samplers' clock, which the samplers' kick
# then delays a little. Returns the tick's time and phase, and the bracket
# low and high, relative to STOP.
proc tdc_blocks::stop_tick {rises ticks t_stop t_clock state t_sp1} {
    set free {}
    set later {}
    foreach rise $rises {
        if {[lindex $rise 0] < $t_clock} {
            lappend free $rise
        } else {
            lappend later $rise
        }
    }
    if {[llength $free] == 0} {
        error "no ring tick came before the samplers' clock"
    }
    set p [tdc_code::phase $state]
    set p1 [expr {($p + 1) % 8}]
    set index -1
    set j 0
    foreach rise $later {
        incr j
        lassign $rise t k
        if {$k == $p1 && $t < $t_sp1} {
            set index $j
        }
    }
    if {$index < 1} {
        error "PH$p1 did not rise between the samplers' clock and SP1"
    }
    set all [concat [list [lindex $free end]] [schedule [lindex $free end] $ticks $index]]
    lassign [lindex $all [expr {$index - 1}]] t_low
    lassign [lindex $all $index] t_high k_high
    if {$k_high != $p1} {
        error "the schedule gives PH$k_high where the samplers' state names PH$p1"
    }
    return [dict create phase $k_high tick $t_high \
        low [expr {$t_low - $t_stop}] high [expr {$t_high - $t_stop}]]
}

# The same for a probe: rises are those of a free-running ring with the same
# start, and the tick follows the last rise of the sampled phase PH[p] that is
# not later than "after"
proc tdc_blocks::probe_tick {rises t_stop state after} {
    set p [tdc_code::phase $state]
    set index -1
    for {set i 0} {$i < [llength $rises]} {incr i} {
        lassign [lindex $rises $i] t k
        if {$k == $p && $t <= $after} {
            set index $i
        }
    }
    if {$index < 0 || $index + 1 >= [llength $rises]} {
        error "no ring tick follows the sampled PH$p before [format %.4g $after] s"
    }
    lassign [lindex $rises $index] t_low
    lassign [lindex $rises [expr {$index + 1}]] t_high k_high
    if {$k_high != ($p + 1) % 8} {
        error "the tick after the sampled PH$p is PH$k_high"
    }
    return [dict create phase $k_high tick $t_high low [expr {$t_low - $t_stop}] high [expr {$t_high - $t_stop}]]
}

# figures of each deck

# Normal conversion from START's first rise after from: ring_start, the
# ticks, residue_offset, freeze and the bracket on sample. The ring must run
# free for four periods after start-up before the samplers' clock, and freeze
# before the run ends.
proc tdc_blocks::normal {waves level {from 0}} {
    set t_start [first_rise $waves START $level $from]
    set t_stop [first_rise $waves STOP $level $t_start]
    set t_clock [first_rise $waves STOPS $level $t_stop]
    set t_st1 [first_rise $waves ST1 $level $t_stop]
    set t_sp1 [first_rise $waves SP1 $level $t_stop]
    set rises [phase_rises $waves $level $t_start]
    lassign [lindex $rises 0] t_first first_phase
    set free [lmap rise $rises {expr {[lindex $rise 0] < $t_clock ? $rise : [continue]}}]
    set ticks [ticks $free]

    set state [state_at $waves SMP $t_sp1 $level]
    set tick [stop_tick $rises $ticks $t_stop $t_clock $state $t_sp1]
    set residue [expr {$t_sp1 - $t_st1}]

    # freeze: halfway between the last rise after the tick and the one that did not come
    set run_fall ""
    foreach edge [crossings [wave $waves RUN] $level] {
        lassign $edge t direction
        if {$direction < 0 && $t > $t_sp1} {
            set run_fall $t
            break
        }
    }
    if {$run_fall eq ""} {
        error "RUN did not fall after SP1"
    }
    set count 0
    foreach rise $rises {
        if {[lindex $rise 0] > [dict get $tick tick] + 0.5 * [lindex $ticks [dict get $tick phase]]} {
            incr count
        }
    }
    set schedule [schedule [list [dict get $tick tick] [dict get $tick phase]] $ticks [expr {$count + 1}]]
    set last_edge [expr {$count ? [lindex $schedule [expr {$count - 1}] 0] : [dict get $tick tick]}]
    set freeze [expr {($last_edge + [lindex $schedule $count 0]) / 2.0 - [dict get $tick tick]}]

    # how far the samplers' kick has delayed each rise after their clock
    set free_last [lindex [lmap rise $rises {expr {[lindex $rise 0] < $t_clock ? $rise : [continue]}}] end]
    set later [lmap rise $rises {expr {[lindex $rise 0] >= $t_clock ? $rise : [continue]}}]
    set kicks {}
    foreach rise $later predicted [schedule $free_last $ticks [llength $later]] {
        lappend kicks [list [expr {[lindex $predicted 0] - $t_clock}] [expr {[lindex $rise 0] - [lindex $predicted 0]}]]
    }
    return [dict create ring_start [expr {$t_first - $t_start}] first_phase $first_phase \
        ticks $ticks residue $residue kicks $kicks tick_after_clock [expr {[dict get $tick tick] - $t_clock}] \
        residue_offset [expr {$residue - [dict get $tick tick] + $t_stop}] \
        sample_low [dict get $tick low] sample_high [dict get $tick high] \
        freeze $freeze rises_after $count stops_delay [expr {$t_clock - $t_stop}] \
        tick_phase [dict get $tick phase] state $state]
}

# Test-mode slots of the testmode deck, each slot seconds long: pair 1 at
# dither 0 (the warm-up), 3 and 0, then the same phase at dither 0. A pair's
# residue is taken less the spacing of its two phases in the same slot.
# first_shift is how much longer the warm-up's pair read than the later one.
proc tdc_blocks::testmode {waves level slot {pair 1}} {
    set residues {}
    set spacings {}
    set starts {}
    set slots [list $pair $pair $pair same]
    for {set j 0} {$j < [llength $slots]} {incr j} {
        set from [expr {$j * $slot}]
        set to [expr {$from + $slot}]
        set t_win [first_rise $waves WIN $level $from $to]
        set rises [phase_rises $waves $level $t_win $to]
        if {[llength $rises] == 0} {
            error "the ring did not start in test slot $j"
        }
        lappend starts [expr {[lindex $rises 0 0] - $t_win}]
        set t_latch [first_rise $waves xres.stopq $level $t_win $to]
        set t_st1 [first_rise $waves ST1 $level $t_win $to]
        set t_sp1 [first_rise $waves SP1 $level $t_win $to]
        lappend residues [expr {$t_sp1 - $t_st1}]
        if {[lindex $slots $j] ne "same"} {
            set injected ""
            foreach rise $rises {
                lassign $rise t k
                if {$k == $pair && $t < $t_latch} {
                    set injected $t
                }
            }
            if {$injected eq ""} {
                error "PH$pair did not rise before the STOP latch in test slot $j"
            }
            set next [expr {($pair + 1) % 8}]
            set tick [first_rise $waves ph$next $level $injected $to]
            lappend spacings [expr {$tick - $injected}]
        }
    }
    lassign $residues pair_first pair_dithered pair_residue same
    lassign $spacings spacing_first spacing_dithered spacing
    return [dict create win_start [lindex $starts 0] tm_offset $same \
        tm_pair_offset [expr {$pair_residue - $spacing - $same}] \
        dither_step [expr {(($pair_dithered - $spacing_dithered) - ($pair_residue - $spacing)) / 3.0}] \
        first_shift [expr {($pair_first - $spacing_first) - ($pair_residue - $spacing)}] \
        residues $residues spacings $spacings win_starts $starts]
}

# Mean of a piecewise-linear curve {x y} over [from, to], which must lie
# within the curve's points
proc tdc_blocks::curve_mean {curve from to {steps 64}} {
    set curve [lsort -real -index 0 $curve]
    if {[llength $curve] < 2 || $from < [lindex $curve 0 0] || $to > [lindex $curve end 0] || $to < $from} {
        error "the curve does not cover [format %.4g $from] to [format %.4g $to]"
    }
    set total 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$steps ? $from + ($to - $from) * $i / double($steps) : $from}]
        foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
            lassign $a xa ya
            lassign $b xb yb
            if {$x >= $xa && $x <= $xb} {
                set total [expr {$total + ($xb == $xa ? $ya : $ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa))}]
                break
            }
        }
    }
    return [expr {$total / ($steps + 1)}]
}

# least-squares line through {x y} points: {intercept slope}
proc tdc_blocks::line_fit {points} {
    set n [llength $points]
    if {$n < 2} {
        error "a line needs 2 points or more, not $n"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "the points of a line fit share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Amplifier slots of the amplifier deck (8 ns from 10 ns): residue and output
# interval of each, one ST2 and one SP2 edge a slot, and T_out against the
# residue as a line
proc tdc_blocks::amplifier {waves level {slots 4}} {
    set points {}
    set delays {}
    for {set j 0} {$j < $slots} {incr j} {
        set from [expr {10e-9 + 8e-9 * $j}]
        set to [expr {$from + 8e-9}]
        foreach node {st2 sp2} {
            set count [llength [lmap t [rises $waves $node $level] {
                expr {$t >= $from && $t < $to ? $t : [continue]}}]]
            if {$count != 1} {
                error "[string toupper $node] rose $count times in amplifier slot $j"
            }
        }
        set t_st1 [first_rise $waves st1 $level $from $to]
        set t_sp1 [first_rise $waves sp1 $level $from $to]
        set t_st2 [first_rise $waves st2 $level $from $to]
        set t_sp2 [first_rise $waves sp2 $level $from $to]
        lappend points [list [expr {$t_sp1 - $t_st1}] [expr {$t_sp2 - $t_st2}]]
        lappend delays [expr {$t_st2 - $t_st1}]
    }
    lassign [line_fit $points] offset gain
    return [dict create ta_gain $gain ta_offset $offset ta_delay [lindex $delays 0] \
        points $points delays $delays]
}

# Whole Vernier line, one conversion: DONE after ST2, the code, and the mean
# step of the stages SP2 has not yet reached (1 to code - 2), which are the
# steps that set the code edges
proc tdc_blocks::vernier {waves level} {
    set t_st2 [first_rise $waves st2 $level]
    set t_sp2 [first_rise $waves sp2 $level]
    set slow {}
    set fast {}
    for {set i 1} {$i <= 24} {incr i} {
        lappend slow [first_rise $waves xvern.s$i $level $t_st2]
        lappend fast [first_rise $waves xvern.f$i $level $t_sp2]
    }
    set t_done [first_rise $waves done $level $t_st2]
    set code 0
    for {set i 0} {$i < 24} {incr i} {
        incr code [expr {[level_at $waves vt$i $t_done] > $level}]
    }
    set last [expr {min($code, 24) - 2}]
    if {$last < 4} {
        error "the Vernier read $code, too few stages behind SP2 for a step"
    }
    set steps {}
    for {set i 1} {$i <= $last} {incr i} {
        lappend steps [expr {[lindex $slow $i] - [lindex $slow $i-1] - [lindex $fast $i] + [lindex $fast $i-1]}]
    }
    return [dict create vernier_step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}] \
        done [expr {$t_done - $t_st2}] code $code interval [expr {$t_sp2 - $t_st2}] \
        step_low [tcl::mathfunc::min {*}$steps] step_high [tcl::mathfunc::max {*}$steps]]
}

# First code edge from the vernier_edge deck: each slot's interval and VT0,
# read 1.7 ns into the slot, slot 0 left out. Returns the bracket {low high}
# on the edge; the bits must rise once with the interval.
proc tdc_blocks::vernier_edge {waves level slot slots} {
    set samples {}
    for {set j 1} {$j < $slots} {incr j} {
        set from [expr {$j * $slot}]
        set to [expr {$from + $slot}]
        set t_st2 [first_rise $waves st2 $level $from $to]
        set t_sp2 [first_rise $waves sp2 $level $from $to]
        set bit [expr {[level_at $waves vt0 [expr {$from + 1.7e-9}]] > $level}]
        lappend samples [list [expr {$t_sp2 - $t_st2}] $bit]
    }
    return [edge_bracket $samples]
}

# {low high} from {x bit} samples whose bit rises once as x grows: the largest
# x reading 0 and the smallest reading 1
proc tdc_blocks::edge_bracket {samples} {
    set samples [lsort -real -index 0 $samples]
    set low ""
    set high ""
    foreach sample $samples {
        lassign $sample x bit
        if {$bit ni {0 1}} {
            error "sample \"$sample\" is not {x bit}"
        }
        if {$bit} {
            if {$high eq ""} {
                set high $x
            }
        } elseif {$high ne ""} {
            error "the bit falls back to 0 at [format %.4g $x], above a 1 at [format %.4g $high]"
        } else {
            set low $x
        }
    }
    return [list $low $high]
}

# the parameter file

# Writes the parameters (a dict of name and value in ps) with a comment line
# per source. Every name of the model's table must be there, and no other.
proc tdc_blocks::write_params {path params header} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "parameter $name was not measured"
        }
        if {![string is double -strict [dict get $params $name]]} {
            error "parameter $name is not a number: \"[dict get $params $name]\""
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "$name is not a parameter of the model"
        }
    }
    set handle [open $path w]
    foreach line $header {
        puts $handle "# $line"
    }
    foreach name $names {
        puts $handle [format "%-15s %.4f" $name [dict get $params $name]]
    }
    close $handle
}

# Reads a parameter file back as a dict, with the checks the model makes
proc tdc_blocks::read_params {path} {
    variable names
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path:$number: expected \"name value\", got \"$line\""
        }
        lassign $fields name value
        if {$name ni $names} {
            error "$path:$number: $name is not a parameter of the model"
        }
        if {[dict exists $params $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path: $name is missing"
        }
    }
    return $params
}
