# Transfer-curve analysis: code edges, widths, DNL and missing codes from a
# sweep of (interval, code) samples, and the bisection that refines the edges

namespace eval tdc_transfer {
    namespace export analyse brackets next_points read_samples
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
