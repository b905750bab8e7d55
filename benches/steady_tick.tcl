# Whole-column normal conversions across one coarse boundary once the ring runs steadily,
# coded with the corner's own test-mode weights: the codes that are never produced there.
#
# Across a boundary from coarse count n to n+1 the code W(C) - F + F0 steps by the weight
# K of pair n mod 8, and W(n) adds the same to every code before it. So the test mode runs
# only that pair and the same-phase conversion, each at its four dither settings, and the
# codes are given from W(n) = 0: F0 - F before the boundary and F0 + K - F after it.
#
#   tclsh benches/steady_tick.tcl CORNERS [JOBS]
set root [pwd]
foreach script {tdc_blocks tdc_code tdc_figures tdc_rig} {
    source [file join $root scripts $script.tcl]
}

# Test mode: one run for the pair and one for the same phase, each a warm-up slot and then
# the four dither settings, as the controller converts them after its window. FRST is high for
# the first reset_ns of every slot and the dither moves 0.5 ns into it. ARM rises once, at
# arm_ns, and WIN follows it by arm_lead_ns in the warm-up slot (the comparators' settling)
# and comes 0.5 ns after FRST in the others.
set tm_reset_ns 3.0
set tm_arm_ns 3.5
set tm_arm_lead_ns 20.0
set tm_slot_ns 30.0

# Normal mode: FRST falls and ARM rises at 2 ns, START comes 25 ns later. The first STOP of
# the search is stop_from_ps after START, where the ring has run about fifty ticks at
# typical. locate_points conversions a quarter tick apart span one tick and so bracket at
# least one boundary; the first is taken, and its bracket is filled with points at most
# spacing_ps apart, with before_ps of them below it and after_ps above it.
set start_ns 27.0
set stop_from_ps 10000.0
set locate_points 5
set spacing_ps 15.0
set before_ps 60.0
set after_ps 20.0
set convert_after_ns 16.0

set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set cpu 0.0

set jobs [tdc_rig::bench_jobs $argv steady_tick steady-tick]
set top $::env(SIGNOFF_DIR)

# --- test mode

# PWL of a level that is high in the given windows {from to} (ns, in order) and low between
# them; windows that meet are merged. A window from 0 starts high.
proc windows_pwl {windows} {
    set merged {}
    foreach window $windows {
        if {[llength $merged] && [lindex $window 0] <= [lindex $merged end 1] + 0.05} {
            lset merged end 1 [lindex $window 1]
        } else {
            lappend merged $window
        }
    }
    set points {}
    foreach window $merged {
        lassign $window from to
        if {$from <= 0} {
            lappend points 0 "{vdd}"
        } else {
            lappend points [format %gn $from] 0 [format %gn [expr {$from + 0.05}]] "{vdd}"
        }
        lappend points [format %gn $to] "{vdd}" [format %gn [expr {$to + 0.05}]] 0
    }
    if {[lindex $points 0] ne "0"} {
        set points [concat {0 0} $points]
    }
    return "pwl([join $points { }])"
}

# slot starts in ns: the warm-up slot, then one a dither setting
set slot_starts [list 0.0]
set first_slot_ns [expr {$tm_arm_ns + $tm_arm_lead_ns - $tm_reset_ns - 0.5 + $tm_slot_ns}]
for {set d 0} {$d < 4} {incr d} {
    lappend slot_starts [expr {$first_slot_ns + $d * $tm_slot_ns}]
}
set tm_end_ns [expr {[lindex $slot_starts end] + $tm_slot_ns}]

proc tm_sources {group} {
    global slot_starts tm_reset_ns tm_arm_ns tm_arm_lead_ns tm_slot_ns first_slot_ns
    set select [expr {$group < 8 ? $group : 0}]
    set sources [dict create tm_src "{vdd}" same_src [expr {$group == 8 ? "{vdd}" : 0}] \
        arm_src [format "pwl(0 0 %gn 0 %gn {vdd})" $tm_arm_ns [expr {$tm_arm_ns + 0.1}]]]
    foreach bit {0 1 2} {
        dict set sources sel${bit}_src [expr {($select >> $bit) & 1 ? "{vdd}" : 0}]
    }
    set frst [list [list 0 $tm_reset_ns]]
    set win [list [list [expr {$tm_arm_ns + $tm_arm_lead_ns}] [expr {$first_slot_ns - 0.3}]]]
    set dither0 {}
    set dither1 {}
    foreach start [lrange $slot_starts 1 end] d {0 1 2 3} {
        lappend frst [list $start [expr {$start + $tm_reset_ns}]]
        lappend win [list [expr {$start + $tm_reset_ns + 0.5}] [expr {$start + $tm_slot_ns - 0.3}]]
        set window [list [expr {$start + 0.5}] [expr {$start + $tm_slot_ns + 0.5}]]
        if {$d & 1} {
            lappend dither0 $window
        }
        if {$d & 2} {
            lappend dither1 $window
        }
    }
    dict set sources frst_src [windows_pwl $frst]
    dict set sources win_src [windows_pwl $win]
    dict set sources dith0_src [windows_pwl $dither0]
    dict set sources dith1_src [windows_pwl $dither1]
    return $sources
}

# --- normal conversions

# Decks of normal conversions at the given STOP times (ps after START)
proc convert_decks {name stops} {
    global top start_ns convert_after_ns
    set decks {}
    foreach stop $stops {
        set dir [file join $top $name [format %.2f $stop]]
        tdc_rig::deck $dir convert [tdc_rig::normal_sources $start_ns $stop] \
            [expr {$start_ns + $stop / 1000.0 + $convert_after_ns}]
        lappend decks [list $dir convert]
    }
    return $decks
}

# {stop c f residue_ps} of each conversion run
proc convert_rows {stops results} {
    global convert_after_ns level cpu
    set rows {}
    foreach stop $stops result $results {
        lassign $result waves seconds
        set cpu [expr {$cpu + $seconds}]
        lassign [tdc_blocks::wave $waves DONE] times
        set out [tdc_rig::readout $waves [lindex $times end] $level]
        if {![dict get $out done]} {
            error "no DONE $convert_after_ns ns after STOP at $stop ps"
        }
        set t_stop [tdc_blocks::first_rise $waves STOP $level]
        set residue [expr {1e12 * ([tdc_blocks::first_rise $waves xcol.SP1 $level $t_stop] \
            - [tdc_blocks::first_rise $waves xcol.ST1 $level $t_stop])}]
        lappend rows [list $stop [dict get $out c] [dict get $out f] $residue]
    }
    return $rows
}

# the free-running ring's tick over the periods before the first STOP, after its first period
set dir [file join $top free]
tdc_rig::deck $dir free [tdc_rig::normal_sources $start_ns ""] \
    [expr {$start_ns + $stop_from_ps / 1000.0 + 0.5}]
lassign [lindex [tdc_rig::run_all [list [list $dir free]] $jobs] 0] waves seconds
set cpu [expr {$cpu + $seconds}]
set rises [tdc_blocks::phase_rises $waves $level [tdc_blocks::first_rise $waves START $level]]
if {[llength $rises] < 24} {
    error "the ring rose [llength $rises] times before the first STOP, too few for a tick"
}
set tau_ps [expr {1e12 * ([lindex $rises end 0] - [lindex $rises 8 0]) / ([llength $rises] - 9)}]
puts [format "tau_ps = %.2f" $tau_ps]

set stops {}
for {set i 0} {$i < $locate_points} {incr i} {
    lappend stops [expr {$stop_from_ps + $i * $tau_ps / ($locate_points - 1)}]
}
set located [convert_rows $stops [tdc_rig::run_all [convert_decks locate $stops] $jobs]]
# the first boundary: the first step of the coarse count between two points
set low ""
foreach a [lrange $located 0 end-1] b [lrange $located 1 end] {
    set step [expr {[lindex $b 1] - [lindex $a 1]}]
    if {$step != 0 && $step != 1} {
        error "the coarse count went from [lindex $a 1] to [lindex $b 1] between STOP [lindex $a 0] and [lindex $b 0] ps"
    }
    if {$step == 1 && $low eq ""} {
        set low $a
        set high $b
    }
}
if {$low eq ""} {
    error "no coarse boundary in one tick of STOP from $stop_from_ps ps"
}
puts "located = [join [lmap row $located {format %.2f:%d:%d [lindex $row 0] [lindex $row 1] [lindex $row 2]}] { }]"

# the grid: before_ps below the bracket, the bracket itself, after_ps above it
set lo [lindex $low 0]
set hi [lindex $high 0]
set grid {}
set parts [expr {int(ceil($before_ps / $spacing_ps))}]
for {set i $parts} {$i > 0} {incr i -1} {
    lappend grid [expr {$lo - $i * $before_ps / $parts}]
}
set parts [expr {int(ceil(($hi - $lo) / $spacing_ps))}]
for {set i 1} {$i < $parts} {incr i} {
    lappend grid [expr {$lo + $i * ($hi - $lo) / $parts}]
}
set parts [expr {int(ceil($after_ps / $spacing_ps))}]
for {set i 1} {$i <= $parts} {incr i} {
    lappend grid [expr {$hi + $i * $after_ps / $parts}]
}

# the boundary's pair and the same phase in test mode, alongside the grid's conversions
set pair [expr {[lindex $low 1] % 8}]
set decks {}
foreach group [list $pair 8] {
    set dir [file join $top testmode [expr {$group < 8 ? "pair$group" : "same"}]]
    tdc_rig::deck $dir testmode [tm_sources $group] $tm_end_ns
    lappend decks [list $dir testmode]
}
set results [tdc_rig::run_all [concat $decks [convert_decks grid $grid]] $jobs]
set codes {}
foreach group [list $pair 8] result [lrange $results 0 1] {
    lassign $result waves seconds
    set cpu [expr {$cpu + $seconds}]
    set group_codes {}
    foreach start [lrange $slot_starts 1 end] d {0 1 2 3} {
        set out [tdc_rig::readout $waves [expr {($start + $tm_slot_ns - 0.4) * 1e-9}] $level]
        if {![dict get $out done]} {
            error "test group $group, dither $d: no DONE by the end of its slot"
        }
        lappend group_codes [dict get $out f]
    }
    lappend codes $group_codes
}
# as the controller: KQ = pair codes less same-phase codes, each count rounded half up
set f0q [tcl::mathop::+ {*}[lindex $codes 1]]
set kq [expr {max(0, [tcl::mathop::+ {*}[lindex $codes 0]] - $f0q)}]
set k [expr {($kq + 2) >> 2}]
set f0 [expr {($f0q + 2) >> 2}]
set lsb_ps [expr {$tau_ps / max(1, $k)}]
puts "pair = $pair"
puts "pair_codes = [join [lindex $codes 0] ,]"
puts "same_codes = [join [lindex $codes 1] ,]"
puts "kq = $kq"
puts "f0q = $f0q"
puts [format "tick_lsb_ps = %.3f" $lsb_ps]
set rows [lsort -real -index 0 [concat [list $low $high] [convert_rows $grid [lrange $results 2 end]]]]

# codes from W(n) = 0, and the points on either side of the boundary; a point past the
# next boundary is listed but not coded
set coded {}
set codes {}
set before ""
set after ""
set i 0
foreach row $rows {
    lassign $row stop c f residue
    set step [expr {$c - [lindex $low 1]}]
    if {$step == 0 || $step == 1} {
        set code [expr {$f0 + $step * $k - $f}]
        lappend coded $row
        lappend codes $code
        if {$step == 0 && $after eq ""} {
            set before $row
        } elseif {$step == 1 && $after eq ""} {
            set after $row
        }
        puts [format "point_%d = %.2f ps: C %d, F %d, code %d, ST1 to SP1 %.2f ps" $i $stop $c $f $code $residue]
    } else {
        puts [format "point_%d = %.2f ps: C %d, F %d, not coded, ST1 to SP1 %.2f ps" $i $stop $c $f $residue]
    }
    incr i
}
if {$before eq "" || $after eq ""} {
    error "the grid does not hold the boundary between STOP $lo and $hi ps"
}

# A code that the STOP step cannot explain skipping: between two points dt apart the code may
# advance by up to floor(dt / LSB) + 1, so any further codes between them are never produced.
set missing 0
foreach a [lrange $coded 0 end-1] b [lrange $coded 1 end] ca [lrange $codes 0 end-1] cb [lrange $codes 1 end] {
    set gap [expr {$cb - $ca - 1 - int(floor(([lindex $b 0] - [lindex $a 0]) / $lsb_ps))}]
    incr missing [expr {max(0, $gap)}]
}
puts [format "boundary_ps = %.2f" [expr {([lindex $before 0] + [lindex $after 0]) / 2.0}]]
puts "coarse_before = [lindex $before 1]"
puts "coarse_steps = [expr {[lindex $rows end 1] - [lindex $rows 0 1]}]"
puts "points_coded = [llength $coded]"
puts "fine_before = [lindex $before 2]"
puts "fine_after = [lindex $after 2]"
puts [format "residue_before_ps = %.2f" [lindex $before 3]]
puts [format "residue_after_ps = %.2f" [lindex $after 3]]
puts "codes_missing = $missing"
puts "code_fall_lsb = [tdc_figures::code_fall $codes]"
puts [format "cpu_s = %.1f" $cpu]
