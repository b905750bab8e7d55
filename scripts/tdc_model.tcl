# The column model's sweep bench driven from Tcl, and linearity from code edges

source [file join [file dirname [info script]] tdc_code.tcl]
source [file join [file dirname [info script]] tdc_blocks.tcl]

namespace eval tdc_model {
    namespace export report test_steps boundary_points sweep code edges levels linearity
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Writes the parameter file and prints every parameter and each deck's CPU
proc tdc_model::report {blocks path} {
    set corner $::env(SIGNOFF_CORNER)
    tdc_blocks::write_params $path [dict get $blocks params] [list \
        "column model parameters at $corner, times in ps" \
        "from the block runs of benches/model at $corner"]
    foreach name $tdc_blocks::names {
        puts [format "%s = %.4f" $name [dict get $blocks params $name]]
    }
    dict for {name value} [dict get $blocks notes] {
        puts "$name = $value"
    }
    set total 0.0
    dict for {deck seconds} [dict get $blocks cpu] {
        puts [format "cpu_%s_s = %.1f" $deck $seconds]
        set total [expr {$total + $seconds}]
    }
    puts [format "cpu_s = %.1f" $total]
}

# sweep bench output, one list of fields a line
proc tdc_model::parse {text} {
    set steps [dict create k {} f0 ""]
    set points {}
    set edges {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            k {
                dict lappend steps k [lindex $fields 2]
            }
            f0 {
                dict set steps f0 [lindex $fields 1]
            }
            point {
                lappend points [lrange $fields 1 4]
            }
            edge {
                lappend edges [lrange $fields 1 2]
            }
        }
    }
    return [dict create steps $steps points $points edges $edges]
}

proc tdc_model::run_sweep {params_path dir name arguments} {
    variable root
    if {[catch {exec make -s -C $root build/model/sweep_tb.vvp} message]} {
        error "the model's sweep bench did not build: $message"
    }
    set log [file join $dir $name.log]
    set failed [catch {exec vvp -n [file join $root build model sweep_tb.vvp] +params=$params_path \
        {*}$arguments > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed || [regexp -line {^(FAIL|FATAL|ERROR).*$} $text]} {
        error "the model's sweep bench failed ($name): see $log"
    }
    return [parse $text]
}

proc tdc_model::write_intervals {path intervals} {
    set handle [open $path w]
    foreach t $intervals {
        puts $handle [format %.3f $t]
    }
    close $handle
}

# the model's own test mode: eight step counts and F0, as mean fine codes
proc tdc_model::test_steps {params_path dir} {
    set path [file join $dir test.intervals]
    write_intervals $path {1000}
    set steps [dict get [run_sweep $params_path $dir test [list +intervals=$path]] steps]
    if {[llength [dict get $steps k]] != 8 || [dict get $steps f0] eq ""} {
        error "the model's test mode gave no step counts"
    }
    return $steps
}

# The controller's code from raw counts with the given step counts, which are
# means of four codes, so that four times them are its KQ and F0Q
proc tdc_model::code {steps c f} {
    set k [lmap value [dict get $steps k] {expr {(int(round(4 * $value)) + 2) >> 2}}]
    set f0 [expr {(int(round(4 * [dict get $steps f0])) + 2) >> 2}]
    return [tdc_code::code $k $f0 $c $f]
}

# Intervals spread evenly over four codes either side of the coarse boundary
# nearest to 3.2 ns. Tick n comes ring_start plus n ticks after START, and the
# coarse count steps where the tick lands sample after STOP.
proc tdc_model::boundary_points {params steps count {near_ps 3200.0}} {
    set ticks [lmap k {0 1 2 3 4 5 6 7} {dict get $params tick_$k}]
    set period [tcl::mathop::+ {*}$ticks]
    set total [tcl::mathop::+ {*}[lmap value [dict get $steps k] {expr {(int(round(4 * $value)) + 2) >> 2}}]]
    if {$total <= 0} {
        error "the step counts sum to $total"
    }
    set lsb [expr {$period / $total}]
    set t [dict get $params ring_start]
    set best ""
    for {set n 1} {$n < 400} {incr n} {
        set t [expr {$t + [lindex $ticks [expr {$n % 8}]]}]
        set boundary [expr {$t - [dict get $params sample]}]
        if {$best eq "" || abs($boundary - $near_ps) < abs($best - $near_ps)} {
            set best $boundary
        }
    }
    set low [expr {$best - 4.5 * $lsb}]
    set high [expr {$best + 4.5 * $lsb}]
    set intervals {}
    for {set i 0} {$i < $count} {incr i} {
        lappend intervals [expr {$low + ($high - $low) * $i / ($count - 1)}]
    }
    return $intervals
}

# one model conversion an interval: {interval coarse fine code}, in order
proc tdc_model::sweep {params_path dir intervals} {
    set path [file join $dir points.intervals]
    write_intervals $path $intervals
    set rows [dict get [run_sweep $params_path $dir points [list +intervals=$path]] points]
    if {[llength $rows] != [llength $intervals]} {
        error "the model gave [llength $rows] points for [llength $intervals] intervals"
    }
    return $rows
}

# Code edges {interval code} of the model from..to ps, with its own step
# counts or the given ones {K0 .. K7 F0}
proc tdc_model::edges {params_path dir name from to {given {}}} {
    set arguments [list +edges=$from,$to]
    if {[llength $given]} {
        lappend arguments +steps=[join $given ,]
    }
    set edges [dict get [run_sweep $params_path $dir $name $arguments] edges]
    if {[llength $edges] < 2} {
        error "the model gave [llength $edges] code edges"
    }
    return $edges
}

# linearity

# Transition levels from code edges {interval code}, each the code that holds
# from that interval on: T(c) is where the code first reaches c. Returns
# levels as a dict, and the first and last code with both levels inside.
proc tdc_model::levels {edges} {
    if {[llength $edges] < 3} {
        error "a transfer needs at least 3 code edges, not [llength $edges]"
    }
    set levels [dict create]
    set reached ""
    set previous ""
    foreach edge $edges {
        if {[llength $edge] != 2 || ![string is double -strict [lindex $edge 0]]
                || ![string is entier -strict [lindex $edge 1]]} {
            error "edge \"$edge\" is not {interval code}"
        }
        lassign $edge t code
        if {$previous ne "" && $t < $previous} {
            error "edges are out of order at $t ps"
        }
        set previous $t
        if {$reached eq ""} {
            set reached $code
            set lowest $code
            continue
        }
        for {set c [expr {$reached + 1}]} {$c <= $code} {incr c} {
            dict set levels $c $t
        }
        set reached [expr {max($reached, $code)}]
    }
    set first [expr {$lowest + 1}]
    set last [expr {$reached - 1}]
    if {$last <= $first} {
        error "no code lies fully inside the edges (codes $lowest to $reached)"
    }
    return [dict create levels $levels first $first last $last]
}

# DNL and INL from code edges. Widths are T(c+1) - T(c) for the codes with
# both levels inside; the LSB is their mean and DNL = width / LSB - 1, so a
# missing code reads -1. INL is each level's distance from the least-squares
# line through the levels, in LSB of that line.
proc tdc_model::linearity {edges} {
    set found [levels $edges]
    set levels [dict get $found levels]
    set first [dict get $found first]
    set last [dict get $found last]
    set lsb [expr {([dict get $levels [expr {$last + 1}]] - [dict get $levels $first]) / double($last + 1 - $first)}]
    if {$lsb <= 0} {
        error "the codes inside the edges have no width"
    }
    set dnl [dict create]
    set dnl_max 0.0
    set dnl_code $first
    set missing 0
    for {set c $first} {$c <= $last} {incr c} {
        set width [expr {[dict get $levels [expr {$c + 1}]] - [dict get $levels $c]}]
        set value [expr {$width / $lsb - 1.0}]
        dict set dnl $c $value
        if {$width <= 0} {
            incr missing
        }
        if {abs($value) > abs($dnl_max)} {
            set dnl_max $value
            set dnl_code $c
        }
    }
    set points {}
    for {set c $first} {$c <= $last + 1} {incr c} {
        lappend points [list $c [dict get $levels $c]]
    }
    lassign [tdc_blocks::line_fit $points] intercept slope
    set inl [dict create]
    set inl_max 0.0
    set inl_code $first
    foreach point $points {
        lassign $point c t
        set value [expr {($t - $intercept - $slope * $c) / $slope}]
        dict set inl $c $value
        if {abs($value) > abs($inl_max)} {
            set inl_max $value
            set inl_code $c
        }
    }
    return [dict create lsb $lsb fit_lsb $slope dnl $dnl inl $inl dnl_max [expr {abs($dnl_max)}] dnl_signed $dnl_max \
        dnl_code $dnl_code inl_max [expr {abs($inl_max)}] inl_signed $inl_max inl_code $inl_code \
        missing $missing first $first last $last]
}
