# Model sweep helpers: the sweep bench's output, codes from step counts,
# boundary points, and linearity from code edges

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tdc_model.tcl]

proc rounded {values {digits 3}} {
    lmap value $values {format %.${digits}f $value}
}

# sweep bench output

set output {nwin 2403
k 0 16.50
k 1 16.25
k 2 16.00
k 3 16.75
k 4 16.50
k 5 16.25
k 6 16.00
k 7 16.50
f0 3.25
point 3201.5 19 7 305
point 3210.0 19 6 306
points = 2
edge 300.0000 21
edge 303.2564 22
edges = 2}

test parse-known {step counts, points and edges are read by their first word} {
    set parsed [tdc_model::parse $output]
    list [dict get $parsed steps k] [dict get $parsed steps f0] [dict get $parsed points] [dict get $parsed edges]
} {{16.50 16.25 16.00 16.75 16.50 16.25 16.00 16.50} 3.25 {{3201.5 19 7 305} {3210.0 19 6 306}} {{300.0000 21} {303.2564 22}}}

test code-rounding {means of four codes round half up into weights, as the controller does} {
    set steps [dict get [tdc_model::parse $output] steps]
    # weights 17 16 16 17 17 16 16 17 (132 a period), F0 3: C = 11 is a period and three ticks
    list [tdc_model::code $steps 11 5] [tdc_model::code $steps 0 0] [tdc_model::code $steps 3 24]
} {179 3 28}

test code-garbled {a fine count over 24 is an error} -body {
    tdc_model::code [dict get [tdc_model::parse $output] steps] 3 25
} -returnCodes error -match glob -result {fine code must be*}

# boundary points

proc params {} {
    set params [dict create ring_start 700.0 sample 390.0]
    foreach k {0 1 2 3 4 5 6 7} {
        dict set params tick_$k 160.0
    }
    return $params
}

test boundary-points {twenty points over nine LSB centred on the boundary nearest 3.2 ns} {
    set steps [dict create k [lrepeat 8 16.0] f0 3.0]
    set points [tdc_model::boundary_points [params] $steps 20]
    # ticks at 700 + 160 n, so boundaries at 310 + 160 n: 3190 is nearest; the LSB is 10 ps
    list [llength $points] [rounded [lindex $points 0] 1] [rounded [lindex $points end] 1] \
        [rounded [expr {([lindex $points end] + [lindex $points 0]) / 2.0}] 1]
} {20 3145.0 3235.0 3190.0}

test boundary-points-zero {step counts that sum to zero are an error} -body {
    tdc_model::boundary_points [params] [dict create k [lrepeat 8 0.0] f0 0.0] 20
} -returnCodes error -match glob -result {the step counts sum to 0}

# linearity

# edges of a transfer with levels T(c) = 10 c, codes 100 to 110 inside
proc ideal {} {
    set edges {{995.0 99}}
    for {set c 100} {$c <= 112} {incr c} {
        lappend edges [list [expr {10.0 * $c}] $c]
    }
    return $edges
}

proc moved {code shift} {
    lmap edge [ideal] {
        expr {[lindex $edge 1] == $code ? [list [expr {[lindex $edge 0] + $shift}] $code] : $edge}
    }
}

test linearity-ideal {an ideal transfer reads 10 ps an LSB and no error} {
    set r [tdc_model::linearity [ideal]]
    list [rounded [dict get $r lsb]] [rounded [dict get $r dnl_max]] [rounded [dict get $r inl_max]] \
        [dict get $r first] [dict get $r last] [dict get $r missing]
} {10.000 0.000 0.000 100 111 0}

test linearity-scale {levels twice as far apart give twice the LSB, the same INL} {
    set edges [lmap edge [moved 105 4.0] {list [expr {2 * [lindex $edge 0]}] [lindex $edge 1]}]
    set r [tdc_model::linearity $edges]
    list [rounded [dict get $r lsb]] [rounded [dict get $r dnl_max] 2]
} {20.000 0.40}

# a code made wider by amount, its two levels moved apart
proc widened {edges code amount} {
    lmap edge $edges {
        lassign $edge t c
        if {$c == $code} {
            set t [expr {$t - $amount / 2.0}]
        } elseif {$c == $code + 1} {
            set t [expr {$t + $amount / 2.0}]
        }
        list $t $c
    }
}

test linearity-late-level {a level 4 ps late: code 104 wider, 105 narrower, INL +0.4 at 105} {
    set r [tdc_model::linearity [moved 105 4.0]]
    list [rounded [dict get $r dnl 104] 2] [rounded [dict get $r dnl 105] 2] [dict get $r inl_code] \
        [expr {[dict get $r inl_signed] > 0.35 && [dict get $r inl_signed] < 0.42}]
} {0.40 -0.40 105 1}

test linearity-early-level {a level 4 ps early reads the opposite signs} {
    set r [tdc_model::linearity [moved 105 -4.0]]
    list [rounded [dict get $r dnl 104] 2] [rounded [dict get $r dnl 105] 2] [dict get $r inl_code] \
        [expr {[dict get $r inl_signed] < -0.35 && [dict get $r inl_signed] > -0.42}]
} {-0.40 0.40 105 1}

test inl-worst-either-order {the larger of two level errors wins whichever comes first} {
    set small_first [lmap edge [moved 103 2.0] {
        expr {[lindex $edge 1] == 108 ? [list [expr {[lindex $edge 0] - 6.0}] 108] : $edge}}]
    set large_first [lmap edge [moved 103 -6.0] {
        expr {[lindex $edge 1] == 108 ? [list [expr {[lindex $edge 0] + 2.0}] 108] : $edge}}]
    list [dict get [tdc_model::linearity $small_first] inl_code] \
        [dict get [tdc_model::linearity $large_first] inl_code]
} {108 103}

test dnl-worst-either-order {the wider of two wide codes wins whichever comes first} {
    set a [tdc_model::linearity [widened [widened [ideal] 103 3.0] 108 6.0]]
    set b [tdc_model::linearity [widened [widened [ideal] 103 6.0] 108 3.0]]
    list [dict get $a dnl_code] [rounded [dict get $a dnl_max] 2] [dict get $b dnl_code] \
        [rounded [dict get $b dnl_max] 2]
} {108 0.60 103 0.60}

test linearity-missing {a code the transfer skips counts as missing, DNL -1} {
    set edges [lsearch -all -inline -not -index 1 [ideal] 106]
    set r [tdc_model::linearity $edges]
    list [dict get $r missing] [rounded [dict get $r dnl 106] 2] [rounded [dict get $r dnl_max] 2]
} {1 -1.00 1.00}

test linearity-reversal {a code that steps back keeps the first level of each code} {
    set edges [linsert [ideal] 8 {1063.0 105}]
    dict get [tdc_model::levels $edges] levels 106
} 1060.0

test linearity-garbled {an edge without a code is an error} -body {
    tdc_model::linearity [linsert [ideal] 3 {1025.0}]
} -returnCodes error -match glob -result {edge "1025.0" is not*}

test linearity-order {edges out of order are an error} -body {
    tdc_model::linearity [linsert [ideal] 3 {900.0 102}]
} -returnCodes error -match glob -result {edges are out of order*}

test linearity-short {too few edges are an error} -body {
    tdc_model::linearity {{0 1} {10 2}}
} -returnCodes error -match glob -result {a transfer needs at least 3*}

cleanupTests
