# Block-run measurements: waveforms, edges, ring ticks, the sampler's bracket,
# fits and the parameter file

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tdc_code.tcl]
source [file join $here .. scripts tdc_blocks.tcl]
source [file join $here .. scripts tdc_block_runs.tcl]

proc scratch {name text} {
    return [makeFile [string trimright $text \n] $name]
}

proc rounded {values {digits 3}} {
    lmap value $values {format %.${digits}f $value}
}

# a ramp from 0 to 1.8 V between t0 and t1, sampled every step
proc ramp {t0 t1 step end {falling 0}} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $end + 1e-18} {set t [expr {$t + $step}]} {
        set v [expr {$t <= $t0 ? 0.0 : ($t >= $t1 ? 1.8 : 1.8 * ($t - $t0) / ($t1 - $t0))}]
        lappend times $t
        lappend values [expr {$falling ? 1.8 - $v : $v}]
    }
    return [list $times $values]
}

# waveforms

test read-waves {wrdata columns come back by node name, v() dropped} {
    set path [scratch waves.txt " time v(PH0) v(xres.stopq)\n 0 0 1.8\n 1e-12 0.9 0.0\n 2e-12 1.8 0.0\n"]
    set waves [tdc_blocks::read_waves $path]
    list [lsort [dict keys $waves]] [dict get $waves ph0] [lindex [dict get $waves xres.stopq] 1]
} {{ph0 xres.stopq} {{0 1e-12 2e-12} {0 0.9 1.8}} {1.8 0.0 0.0}}

test read-waves-garbled {a short row is an error} -body {
    tdc_blocks::read_waves [scratch short.txt " time v(a) v(b)\n 0 0 0\n 1e-12 0.5\n"]
} -returnCodes error -match glob -result {*short.txt:3: 2 fields where the header has 3}

test read-waves-text {a value that is not a number is an error} -body {
    tdc_blocks::read_waves [scratch text.txt " time v(a)\n 0 0\n 1e-12 nan?\n"]
} -returnCodes error -match glob -result {*is not a number}

test read-waves-missing {a missing file is an error} -body {
    tdc_blocks::read_waves [file join [temporaryDirectory] no_such_waves.txt]
} -returnCodes error -match glob -result {couldn't open*}

test read-waves-header {a file without a time column is an error} -body {
    tdc_blocks::read_waves [scratch header.txt " v(a) v(b)\n 0 0\n"]
} -returnCodes error -match glob -result {*expected a header starting with time*}

test crossings-known {a rise at 0.9 V is placed between samples, a fall too} {
    set wave [list {0 10e-12 20e-12 30e-12 40e-12} {0 0.6 1.2 1.8 0}]
    lmap edge [tdc_blocks::crossings $wave 0.9] {
        list [format %.2f [expr {1e12 * [lindex $edge 0]}]] [lindex $edge 1]
    }
} {{15.00 1} {35.00 -1}}

test first-rise-window {the first rise inside a window, and none is an error} -body {
    set waves [dict create a [list {0 1 2 3 4 5 6} {0 1.8 0 0 1.8 1.8 0}]]
    list [tdc_blocks::first_rise $waves A 0.9] [tdc_blocks::first_rise $waves A 0.9 2] \
        [catch {tdc_blocks::first_rise $waves A 0.9 4.6} message] $message
} -match glob -result {0.5 3.5 1 {A does not rise between*}}

test level-at {level between two samples} {
    set waves [dict create a [list {0 10 20} {0 1.8 0.9}]]
    list [tdc_blocks::level_at $waves a 5] [tdc_blocks::level_at $waves a 15]
} {0.9 1.35}

# ring ticks

# rises of an ideal ring: tick k ends on PH[k], from PH0 at t0
proc ring {t0 ticks count} {
    set rises {}
    set t $t0
    set k 0
    for {set i 0} {$i < $count} {incr i} {
        lappend rises [list $t $k]
        set k [expr {($k + 1) % 8}]
        set t [expr {$t + [lindex $ticks $k]}]
    }
    return $rises
}

set unequal {150 160 170 155 165 175 145 180}

test ticks-known {each tick is the spacing into its own phase, after the start-up period} {
    set rises [ring 100.0 $unequal 50]
    # the start-up period may be anything
    lset rises 3 0 [expr {[lindex $rises 3 0] - 40}]
    rounded [tdc_blocks::ticks $rises] 1
} {150.0 160.0 170.0 155.0 165.0 175.0 145.0 180.0}

test ticks-short {fewer than four free periods is an error} -body {
    tdc_blocks::ticks [ring 0.0 $unequal 38]
} -returnCodes error -match glob -result {the ring ran free for 3 periods*}

test ticks-order {a phase out of order is an error} -body {
    set rises [ring 0.0 $unequal 50]
    tdc_blocks::ticks [lreplace $rises 20 20 [list [lindex $rises 20 0] 6]]
} -returnCodes error -match glob -result {*out of order}

test schedule-known {the free-running schedule continues from a rise} {
    lmap rise [tdc_blocks::schedule {1000.0 6} $unequal 3] {list [format %.1f [lindex $rise 0]] [lindex $rise 1]}
} {{1180.0 7} {1330.0 0} {1490.0 1}}

# the samplers' tick

test stop-tick-sp1 {the tick before SP1 of the phase after the sampled one, from the schedule} {
    # free rises up to PH2 at 2930 ps, then the kick delays PH3 and later by 5 ps
    set rises [ring 0.0 $unequal 19]
    set late [lmap rise [tdc_blocks::schedule [lindex $rises end] $unequal 4] {
        list [expr {[lindex $rise 0] + 5.0}] [lindex $rise 1]}]
    # the samplers saw PH7, PH0, PH1 and PH2 high
    set tick [tdc_blocks::stop_tick [concat $rises $late] $unequal 2780.0 2940.0 0x87 3500.0]
    list [dict get $tick phase] [rounded [dict get $tick tick] 1] [rounded [dict get $tick low] 1] \
        [rounded [dict get $tick high] 1]
} {3 3085.0 150.0 305.0}

test stop-tick-no-rise {a sampled state whose next phase never rose before SP1 is an error} -body {
    set rises [ring 0.0 $unequal 19]
    tdc_blocks::stop_tick $rises $unequal 2780.0 2940.0 0x87 3500.0
} -returnCodes error -match glob -result {PH3 did not rise*}

test probe-tick-either-side {a probe brackets from below when the tick was sampled, from above when not} {
    # PH3 rises at 3085 ps, 300 ps after STOP
    set rises [ring 0.0 $unequal 30]
    set seen [tdc_blocks::probe_tick $rises 2785.0 0x0f 3100.0]
    set missed [tdc_blocks::probe_tick $rises 2785.0 0x87 3100.0]
    list [rounded [list [dict get $seen low] [dict get $seen high]] 1] \
        [rounded [list [dict get $missed low] [dict get $missed high]] 1]
} {{300.0 465.0} {145.0 300.0}}

test probe-tick-bubble {a state whose next phase did not follow is an error} -body {
    tdc_blocks::probe_tick [ring 0.0 $unequal 12] 0.0 0x87 10.0
} -returnCodes error -match glob -result {no ring tick follows*}

proc probed {truth prior count} {
    set low 100.0
    set high 260.0
    set previous ""
    set step 8.0
    for {set i 0} {$i < $count} {incr i} {
        set s [tdc_block_runs::next_probe $low $high $previous $prior $step]
        if {$previous ne "" && $s != ($low + $high) / 2.0} {
            set step [expr {2 * $step}]
        }
        if {$truth >= $s} {
            set low $s
            set previous $low
        } else {
            set high $s
            set previous $high
        }
    }
    return [list $low $high]
}

test next-probe-near {a threshold 2.5 ps under the prior is held within 1 ps after five probes} {
    lassign [probed 197.5 200.0 5] low high
    list [expr {$low <= 197.5 && 197.5 < $high}] [format %.1f [expr {$high - $low}]]
} {1 1.0}

test next-probe-far {a threshold 41 ps over the prior is still bracketed, within 4.5 ps after six} {
    lassign [probed 241.3 200.0 6] low high
    list [expr {$low <= 241.3 && 241.3 < $high}] [format %.1f [expr {$high - $low}]]
} {1 4.5}

test next-probe-first {the first probe is the prior, kept inside the bracket} {
    list [tdc_block_runs::next_probe 100.0 260.0 "" 200.0 8.0] [tdc_block_runs::next_probe 100.0 260.0 "" 300.0 8.0]
} {200.0 252.0}

# fits and brackets

test line-fit-known {intercept and slope of an exact line, in either order} {
    list [rounded [tdc_blocks::line_fit {{0 -2} {80 310} {160 622} {240 934}}]] \
        [rounded [tdc_blocks::line_fit {{240 934} {0 -2} {160 622} {80 310}}]]
} {{-2.000 3.900} {-2.000 3.900}}

test line-fit-flat {points at one x are an error} -body {
    tdc_blocks::line_fit {{5 1} {5 2}}
} -returnCodes error -match glob -result {*share one x}

test curve-mean-known {mean of a piecewise-linear curve over part of it} {
    list [format %.3f [tdc_blocks::curve_mean {{0 0} {100 10} {200 10}} 20 60]] \
        [format %.3f [tdc_blocks::curve_mean {{200 10} {0 0} {100 10}} 100 200]] \
        [format %.3f [tdc_blocks::curve_mean {{0 0} {100 10}} 30 30 0]]
} {4.000 10.000 3.000}

test curve-mean-outside {a range beyond the curve is an error} -body {
    tdc_blocks::curve_mean {{0 0} {100 10}} 50 150
} -returnCodes error -match glob -result {the curve does not cover*}

test edge-bracket-known {the largest 0 and the smallest 1, in any order} {
    list [tdc_blocks::edge_bracket {{10 0} {20 1} {15 0} {30 1}}] \
        [tdc_blocks::edge_bracket {{30 1} {15 0} {20 1} {10 0}}]
} {{15 20} {15 20}}

test edge-bracket-reversed {a 0 above a 1 is an error} -body {
    tdc_blocks::edge_bracket {{10 0} {20 1} {25 0}}
} -returnCodes error -match glob -result {the bit falls back to 0*}

test edge-bracket-open {all zeros leave the top open} {
    tdc_blocks::edge_bracket {{10 0} {20 0}}
} {20 {}}

# amplifier slots

proc pulse_wave {edges end} {
    # rising edges 10 ps long at the given times, falling 2 ns later
    set points {{0 0}}
    foreach t [lsort -real $edges] {
        lappend points [list [expr {$t - 5e-12}] 0] [list [expr {$t + 5e-12}] 1.8] \
            [list [expr {$t + 2e-9}] 1.8] [list [expr {$t + 2.01e-9}] 0]
    }
    lappend points [list $end 0]
    return [list [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}]]
}

test amplifier-known {gain, offset and delay of an amplifier with T_out = 5 + 3.9 r} {
    set st1 {}
    set sp1 {}
    set st2 {}
    set sp2 {}
    foreach r {0 80e-12 160e-12 240e-12} j {0 1 2 3} {
        set t [expr {12.5e-9 + 8e-9 * $j}]
        lappend st1 $t
        lappend sp1 [expr {$t + $r}]
        lappend st2 [expr {$t + 700e-12}]
        lappend sp2 [expr {$t + 700e-12 + 5e-12 + 3.9 * $r}]
    }
    set waves [dict create st1 [pulse_wave $st1 42e-9] sp1 [pulse_wave $sp1 42e-9] \
        st2 [pulse_wave $st2 42e-9] sp2 [pulse_wave $sp2 42e-9]]
    set result [tdc_blocks::amplifier $waves 0.9]
    list [format %.3f [dict get $result ta_gain]] [format %.2f [expr {1e12 * [dict get $result ta_offset]}]] \
        [format %.1f [expr {1e12 * [dict get $result ta_delay]}]]
} {3.900 5.00 700.0}

test amplifier-second-edge {a second SP2 edge in a slot is an error} -body {
    set waves [dict create st1 [pulse_wave {12.5e-9} 42e-9] sp1 [pulse_wave {12.6e-9} 42e-9] \
        st2 [pulse_wave {13.2e-9} 42e-9] sp2 [pulse_wave {13.4e-9 15.7e-9} 42e-9]]
    tdc_blocks::amplifier $waves 0.9 1
} -returnCodes error -match glob -result {SP2 rose 2 times in amplifier slot 0}

# whole decks on made-up waveforms, times in ps

# a node's waveform from its rising and falling crossings, 10 ps ramps
proc node {rises falls {high 0} {end 60000.0}} {
    set edges {}
    foreach t $rises {
        lappend edges [list $t 1]
    }
    foreach t $falls {
        lappend edges [list $t 0]
    }
    set level [expr {$high ? 1.8 : 0.0}]
    set points [list [list 0.0 $level]]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t up
        set target [expr {$up ? 1.8 : 0.0}]
        if {$target == $level} continue
        lappend points [list [expr {$t - 5.0}] $level] [list [expr {$t + 5.0}] $target]
        set level $target
    }
    lappend points [list $end $level]
    return [list [lmap p $points {expr {1e-12 * [lindex $p 0]}}] [lmap p $points {lindex $p 1}]]
}

# PH0 to PH7 from ring rises; PH4 to PH7 start high, and PH[k] falls as PH[k+4] rises
proc phases {rises} {
    set waves [dict create]
    for {set k 0} {$k < 8} {incr k} {
        set up [lmap rise $rises {expr {[lindex $rise 1] == $k ? [lindex $rise 0] : [continue]}}]
        set down [lmap rise $rises {expr {[lindex $rise 1] == ($k + 4) % 8 ? [lindex $rise 0] : [continue]}}]
        dict set waves ph$k [node $up $down [expr {$k >= 4}]]
    }
    return $waves
}

test normal-known {START to PH0 711, offset -357, bracket 385 to 550, freeze 895 after the tick} {
    # free ring from 2711 ps, STOP at 9311, STOPS at 9574; the kick delays later rises by 5 ps,
    # the ring stops after PH1 at 10676
    set free [lmap rise [ring 2711.0 $unequal 43] {expr {[lindex $rise 0] < 9574 ? $rise : [continue]}}]
    set later [lmap rise [tdc_blocks::schedule [lindex $free end] $unequal 7] {
        list [expr {[lindex $rise 0] + 5.0}] [lindex $rise 1]}]
    set waves [phases [concat $free $later]]
    dict set waves start [node {2000.0} {}]
    dict set waves stop [node {9311.0} {}]
    dict set waves stops [node {9574.0} {}]
    dict set waves st1 [node {10633.0} {}]
    dict set waves sp1 [node {10826.0} {}]
    dict set waves run [node {2500.0} {11126.0}]
    foreach k {0 1 2 3 4 5 6 7} {
        dict set waves smp$k [node [expr {$k < 4 ? 9700.0 : [list]}] {}]
    }
    set r [tdc_blocks::normal $waves 0.9]
    list [format %.1f [expr {1e12 * [dict get $r ring_start]}]] [dict get $r first_phase] \
        [rounded [lmap t [dict get $r ticks] {expr {1e12 * $t}}] 1] \
        [format %.1f [expr {1e12 * [dict get $r residue_offset]}]] \
        [format %.1f [expr {1e12 * [dict get $r sample_low]}]] [format %.1f [expr {1e12 * [dict get $r sample_high]}]] \
        [format %.1f [expr {1e12 * [dict get $r freeze]}]] [dict get $r tick_phase]
} {711.0 0 {150.0 160.0 170.0 155.0 165.0 175.0 145.0 180.0} -357.0 385.0 550.0 895.0 4}

test normal-no-freeze {a ring that never freezes is an error} -body {
    set waves [phases [ring 2711.0 $unequal 60]]
    dict set waves start [node {2000.0} {}]
    dict set waves stop [node {9311.0} {}]
    dict set waves stops [node {9574.0} {}]
    dict set waves st1 [node {10633.0} {}]
    dict set waves sp1 [node {10826.0} {}]
    dict set waves run [node {2500.0} {}]
    foreach k {0 1 2 3 4 5 6 7} {
        dict set waves smp$k [node [expr {$k < 4 ? 9700.0 : [list]}] {}]
    }
    tdc_blocks::normal $waves 0.9
} -returnCodes error -match glob -result {RUN did not fall after SP1}

test testmode-known {same-phase offset 31, pair offset 13, dither -2.5, warm-up 7 ps short} {
    set rises {}
    set win {}
    set latch {}
    set st1 {}
    set sp1 {}
    # slots of 18 ns: pair 1 at dither 0 (the warm-up), 3 and 0, then same at dither 0
    foreach j {0 1 2 3} residue {207.0 206.5 214.0 31.0} {
        set from [expr {18000.0 * $j}]
        lappend win [expr {$from + 3500.0}]
        set ring [ring [expr {$from + 4017.0}] $unequal 24]
        lappend rises {*}$ring
        # the pair's STOP is PH1's third rise, ring index 17, its tick PH2 170 ps later
        set injected [lindex $ring 17 0]
        lappend latch [expr {$injected + 700.0}]
        lappend st1 [expr {$injected + 1880.0}]
        lappend sp1 [expr {$injected + 1880.0 + $residue}]
    }
    set waves [phases $rises]
    dict set waves win [node $win [lmap t $win {expr {$t + 14000.0}}]]
    dict set waves xres.stopq [node $latch [lmap t $latch {expr {$t + 3000.0}}]]
    dict set waves st1 [node $st1 [lmap t $st1 {expr {$t + 2000.0}}]]
    dict set waves sp1 [node $sp1 [lmap t $sp1 {expr {$t + 2000.0}}]]
    set r [tdc_blocks::testmode $waves 0.9 18e-9]
    lmap key {win_start tm_offset tm_pair_offset dither_step first_shift} {
        format %.3f [expr {1e12 * [dict get $r $key]}]
    }
} {517.000 31.000 13.000 -2.500 -7.000}

test testmode-no-latch {a slot whose STOP never latched is an error} -body {
    set waves [phases [ring 4017.0 $unequal 24]]
    dict set waves win [node {3500.0} {17500.0}]
    dict set waves xres.stopq [node {} {}]
    dict set waves st1 [node {} {}]
    dict set waves sp1 [node {} {}]
    tdc_blocks::testmode $waves 0.9 18e-9
} -returnCodes error -match glob -result {xres.stopq does not rise*}

# the parameter file

proc typical {} {
    set params [dict create]
    foreach name $tdc_blocks::names value {161 162 163 160 161 162 159 161 711 517 390 -358 1209
        31 13 2.5 3.84 -2 2192 40.6 15 3209} {
        dict set params $name $value
    }
    return $params
}

test params-round-trip {a written file reads back with every value} {
    set path [makeFile {} round.params]
    tdc_blocks::write_params $path [typical] {"a test file"}
    set back [tdc_blocks::read_params $path]
    list [dict size $back] [dict get $back tick_2] [dict get $back residue_offset] [dict get $back ta_gain]
} {22 163.0000 -358.0000 3.8400}

test params-missing-name {a parameter left out is not written} -body {
    tdc_blocks::write_params [makeFile {} short.params] [dict remove [typical] sample] {}
} -returnCodes error -match glob -result {parameter sample was not measured}

test params-unknown-name {a name the model does not know is not written} -body {
    tdc_blocks::write_params [makeFile {} extra.params] [dict merge [typical] {gain 4}] {}
} -returnCodes error -match glob -result {gain is not a parameter*}

test params-garbled {a line without a value is an error} -body {
    tdc_blocks::read_params [scratch garbled.params "tick_0 161\nsample\n"]
} -returnCodes error -match glob -result {*garbled.params:2: expected "name value"*}

test params-twice {a name given twice is an error} -body {
    tdc_blocks::read_params [scratch twice.params "tick_0 161\ntick_0 162\n"]
} -returnCodes error -match glob -result {*tick_0 is given twice}

test params-absent {a file without every name is an error} -body {
    tdc_blocks::read_params [scratch absent.params "# only one\ntick_0 161\n"]
} -returnCodes error -match glob -result {*tick_1 is missing}

cleanupTests
