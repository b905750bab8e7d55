# Transfer-curve analysis: code edges, widths, DNL and missing codes from a
# sweep of (interval, code) samples, and the bisection that refines the edges

namespace eval tdc_transfer {
    namespace export analyse brackets next_points read_samples boundary_codes lsb_away_from fine_lsb raw_brackets sweep
}

# samples from a file of "interval_ps code" lines; # starts a comment
proc tdc_transfer::read_samples {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is entier -strict [lindex $fields 1]]} {
            error "$path:$number: expected \"interval_ps code\", got \"$line\""
        }
        lappend samples $fields
    }
    return $samples
}

# samples sorted by interval, each checked to be {interval_ps code}
proc tdc_transfer::checked {samples} {
    if {[llength $samples] < 2} {
        error "a sweep needs at least 2 samples, not [llength $samples]"
    }
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "sample \"$sample\" is not {interval code}"
        }
        lassign $sample t code
        if {![string is double -strict $t] || ![string is entier -strict $code]} {
            error "sample \"$sample\" is not {interval code}"
        }
    }
    return [lsort -real -index 0 $samples]
}

# Transition levels, widths, LSB, DNL and missing codes.
#
# The level T(c) is where the code first reaches c, taken at the middle of
# the bracketing samples, so brackets should be bisected first. A code c is
# inside the sweep when both T(c) and T(c+1) exist; its width is
# T(c+1) - T(c). The LSB is the mean width of the codes inside, counting a
# missing code as width 0, and a missing code has DNL -1.
proc tdc_transfer::analyse {samples} {
    set samples [checked $samples]

    set levels [dict create]
    set reversals 0
    set seen [dict create]
    set previous ""
    foreach sample $samples {
        lassign $sample t code
        dict set seen $code 1
        if {$previous ne ""} {
            lassign $previous t0 code0
            if {$code < $code0} {
                incr reversals
            }
            for {set level [expr {$code0 + 1}]} {$level <= $code} {incr level} {
                if {![dict exists $levels $level]} {
                    dict set levels $level [expr {($t0 + $t) / 2.0}]
                }
            }
        }
        set previous $sample
    }

    set codes [lsort -integer [dict keys $seen]]
    set lowest [lindex $codes 0]
    set highest [lindex $codes end]
    set first [expr {$lowest + 1}]
    set last [expr {$highest - 1}]
    if {$last < $first} {
        error "no code lies fully inside the sweep (codes $lowest to $highest)"
    }
    for {set c $first} {$c <= $last + 1} {incr c} {
        if {![dict exists $levels $c]} {
            error "the sweep never rises into code $c"
        }
    }

    set lsb [expr {([dict get $levels [expr {$last + 1}]] - [dict get $levels $first]) \
                   / double($last - $first + 1)}]
    if {$lsb <= 0} {
        error "the codes inside the sweep have no width"
    }

    set widths [dict create]
    set dnl [dict create]
    set missing {}
    set dnl_max 0.0
    set dnl_max_code $first
    for {set c $first} {$c <= $last} {incr c} {
        set width [expr {[dict get $levels [expr {$c + 1}]] - [dict get $levels $c]}]
        dict set widths $c $width
        if {![dict exists $seen $c]} {
            lappend missing $c
            set value -1.0
        } else {
            set value [expr {$width / $lsb - 1.0}]
        }
        dict set dnl $c $value
        if {abs($value) > abs($dnl_max)} {
            set dnl_max $value
            set dnl_max_code $c
        }
    }

    return [dict create levels $levels widths $widths lsb $lsb dnl $dnl \
        dnl_max [expr {abs($dnl_max)}] dnl_max_signed $dnl_max dnl_max_code $dnl_max_code \
        missing $missing missing_codes [llength $missing] \
        first_code $first last_code $last reversals $reversals]
}

# Adjacent samples whose codes differ and that are still wider than width,
# as {low_ps high_ps low_code high_code}
proc tdc_transfer::brackets {samples {width 0.5}} {
    if {![string is double -strict $width] || $width <= 0} {
        error "bracket width must be a positive number, not \"$width\""
    }
    set samples [checked $samples]
    set open {}
    set previous ""
    foreach sample $samples {
        if {$previous ne ""} {
            lassign $previous t0 code0
            lassign $sample t code
            if {$code != $code0 && $t - $t0 > $width} {
                lappend open [list $t0 $t $code0 $code]
            }
        }
        set previous $sample
    }
    return $open
}

# intervals to simulate next, the middle of each open bracket; empty when done
proc tdc_transfer::next_points {samples {width 0.5}} {
    set points {}
    foreach bracket [brackets $samples $width] {
        lassign $bracket low high
        lappend points [expr {($low + $high) / 2.0}]
    }
    return $points
}

# Codes that touch a coarse boundary: the code of the last sample before the
# coarse count rises and the code of the first sample after it. Samples are
# {interval_ps coarse code}.
proc tdc_transfer::boundary_codes {samples} {
    set samples [lsort -real -index 0 $samples]
    set codes {}
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        if {[lindex $b 1] > [lindex $a 1]} {
            lappend codes [lindex $a 2] [lindex $b 2]
        }
    }
    if {[llength $codes] == 0} {
        error "the sweep crosses no coarse boundary"
    }
    return [lsort -unique -integer $codes]
}

# Mean width of the codes inside the sweep, leaving out the given codes
proc tdc_transfer::lsb_away_from {result codes} {
    set total 0.0
    set count 0
    dict for {code width} [dict get $result widths] {
        if {$code ni $codes} {
            set total [expr {$total + $width}]
            incr count
        }
    }
    if {$count == 0} {
        error "no code of the sweep lies away from the boundary"
    }
    return [expr {$total / $count}]
}

# LSB estimate from raw conversions {interval_ps coarse fine ...}: the least-
# squares slope of the fine count against the interval within each coarse
# count, since the fine count falls by one for every LSB of interval.
proc tdc_transfer::fine_lsb {rows} {
    set groups [dict create]
    foreach row $rows {
        lassign $row t c f
        dict lappend groups $c [list $t $f]
    }
    set sxx 0.0
    set sxy 0.0
    dict for {c points} $groups {
        if {[llength $points] < 2} continue
        set mt 0.0
        set mf 0.0
        foreach p $points {
            set mt [expr {$mt + [lindex $p 0]}]
            set mf [expr {$mf + [lindex $p 1]}]
        }
        set mt [expr {$mt / [llength $points]}]
        set mf [expr {$mf / [llength $points]}]
        foreach p $points {
            lassign $p t f
            set sxx [expr {$sxx + ($t - $mt) ** 2}]
            set sxy [expr {$sxy + ($t - $mt) * ($f - $mf)}]
        }
    }
    if {$sxx == 0 || $sxy >= 0} {
        error "the fine code does not fall with the interval"
    }
    return [expr {-$sxx / $sxy}]
}

# Midpoints of adjacent raw conversions {interval_ps coarse fine ...} whose
# counts differ and that lie further apart than width
proc tdc_transfer::raw_brackets {rows width} {
    set rows [lsort -real -index 0 $rows]
    set next {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {([lindex $a 1] != [lindex $b 1] || [lindex $a 2] != [lindex $b 2])
                && [lindex $b 0] - [lindex $a 0] > $width} {
            lappend next [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
        }
    }
    return $next
}

# The sweep across one coarse boundary. convert takes a list of intervals and
# returns raw conversions {interval_ps coarse fine ...} in the same order. A
# locating pass finds the first rise of the coarse count and the LSB; one
# point a code then covers codes_each_side codes either side of it, and every
# change of the raw counts is bisected to 0.5 ps or a twentieth of an LSB,
# whichever is finer. Edges of the raw counts are the edges of the corrected
# codes, so the bisection needs no test-mode result.
proc tdc_transfer::sweep {convert first step count codes_each_side max_rounds} {
    set intervals {}
    for {set i 0} {$i < $count} {incr i} {
        lappend intervals [expr {$first + $step * $i}]
    }
    set rows [{*}$convert $intervals]
    set boundary ""
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {[lindex $b 1] > [lindex $a 1]} {
            set boundary [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
            break
        }
    }
    if {$boundary eq ""} {
        error "the locating pass saw only one coarse count"
    }
    set lsb [fine_lsb $rows]
    set width [expr {min(0.5, $lsb / 20.0)}]

    set low [expr {$boundary - $step / 2.0 - $codes_each_side * $lsb}]
    set high [expr {$boundary + $step / 2.0 + $codes_each_side * $lsb}]
    set points [expr {int(ceil(($high - $low) / $lsb)) + 1}]
    set intervals {}
    for {set i 0} {$i < $points} {incr i} {
        lappend intervals [expr {$low + ($high - $low) * $i / ($points - 1)}]
    }
    set rows [{*}$convert $intervals]

    set round 0
    while 1 {
        set next [raw_brackets $rows $width]
        if {[llength $next] == 0} break
        if {$round == $max_rounds} {
            error "[llength $next] edges still open after $max_rounds rounds"
        }
        incr round
        lappend rows {*}[{*}$convert $next]
    }
    return [dict create rows [lsort -real -index 0 $rows] lsb_estimate $lsb width $width \
        rounds $round]
}
