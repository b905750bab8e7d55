# Transfer analysis: code edges, DNL, missing codes and edge bisection

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tdc_transfer.tcl]
set cases [file join $here cases]

proc case {name} {
    tdc_transfer::analyse [tdc_transfer::read_samples [file join $::cases $name.txt]]
}

proc rounded {values {digits 3}} {
    set out {}
    foreach value $values {
        lappend out [format %.${digits}f $value]
    }
    return $out
}

# known answers

test narrow-present {a code 0.15 LSB wide is present, with DNL -0.85} {
    set r [case sweep_narrow_first]
    list [dict get $r missing] [rounded [dict get $r lsb]] [rounded [dict get $r dnl_max]] \
        [dict get $r dnl_max_code] [rounded [dict get $r dnl_max_signed]]
} {{} 10.000 0.850 105 -0.850}

test narrow-widths {widths and DNL around the narrow code} {
    set r [case sweep_narrow_first]
    list [rounded [lmap c {104 105 106 107 108} {dict get $r widths $c}] 2] \
        [rounded [lmap c {104 105 106 107 108} {dict get $r dnl $c}] 2]
} {{10.00 1.50 17.50 11.00 10.00} {0.00 -0.85 0.75 0.10 0.00}}

test worst-wide-after-narrow {narrow then wide, the wide code is worst} {
    set r [case sweep_narrow_wide]
    list [dict get $r dnl_max_code] [rounded [dict get $r dnl_max_signed]]
} {106 0.850}

test worst-wide-first {wide then narrow, the wide code is worst} {
    set r [case sweep_wide_first]
    list [dict get $r dnl_max_code] [rounded [dict get $r dnl_max_signed]]
} {105 0.850}

test worst-narrow-after-wide {wide then narrow, the narrow code is worst} {
    set r [case sweep_wide_narrow]
    list [dict get $r dnl_max_code] [rounded [dict get $r dnl_max_signed]]
} {106 -0.850}

test missing-code {a code that never occurs is missing, with DNL -1} {
    set r [case sweep_missing]
    list [dict get $r missing] [dict get $r missing_codes] [rounded [dict get $r dnl 105] 2] \
        [rounded [dict get $r dnl 106] 2] [rounded [dict get $r dnl_max] 2]
} {105 1 -1.00 0.80 1.00}

test inside-range {only codes with both edges in the sweep are judged} {
    set r [case sweep_narrow_first]
    list [dict get $r first_code] [dict get $r last_code] [dict get $r reversals]
} {100 109 0}

test lsb-scale {intervals twice as long give twice the LSB} {
    set samples [lmap s [tdc_transfer::read_samples [file join $cases sweep_narrow_first.txt]] {
        list [expr {2 * [lindex $s 0]}] [lindex $s 1]
    }]
    rounded [dict get [tdc_transfer::analyse $samples] lsb]
} 20.000

test reversal-counted {a code that steps back is counted} {
    dict get [tdc_transfer::analyse {{0 1} {10 2} {20 3} {25 2} {30 3} {40 4} {50 5}}] reversals
} 1

# bad input

test garbled-file {a sample without a code is an error} -body {
    tdc_transfer::read_samples [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*sweep_garbled.txt:5: expected*}

test missing-file {a missing file is an error} -body {
    tdc_transfer::read_samples [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {couldn't open*}

test empty-sweep {no samples is an error, not a zero} -body {
    tdc_transfer::analyse {}
} -returnCodes error -match glob -result {a sweep needs at least 2 samples*}

test flat-sweep {a sweep with no code fully inside is an error} -body {
    tdc_transfer::analyse {{0 5} {10 5} {20 6}}
} -returnCodes error -match glob -result {no code lies fully inside*}

test garbled-sample {a non-numeric code is an error} -body {
    tdc_transfer::analyse {{0 5} {10 six} {20 7}}
} -returnCodes error -match glob -result {sample "10 six" is not*}

# bisection

# true transfer with levels every 10 ps, code 105 from 1050 to 1051.5 ps
proc true_code {t levels} {
    set code 99
    dict for {c level} $levels {
        if {$t >= $level} {
            set code [expr {max($code, $c)}]
        }
    }
    return $code
}

proc bisected {levels} {
    set samples {}
    for {set t 995.0} {$t <= 1105.0} {set t [expr {$t + 3.9}]} {
        lappend samples [list $t [true_code $t $levels]]
    }
    for {set round 0} {$round < 40} {incr round} {
        set points [tdc_transfer::next_points $samples 0.5]
        if {[llength $points] == 0} {
            break
        }
        foreach t $points {
            lappend samples [list $t [true_code $t $levels]]
        }
    }
    return [list $round $samples]
}

set levels [dict create]
for {set c 100} {$c <= 110} {incr c} {
    dict set levels $c [expr {10.0 * $c}]
}

test bisect-narrow {bisection finds the narrow code and stops} {
    lassign [bisected [dict merge $levels {106 1051.5 107 1069.0}]] rounds samples
    set r [tdc_transfer::analyse $samples]
    list [expr {$rounds < 40}] [dict get $r missing] [dict get $r dnl_max_code] \
        [expr {abs([dict get $r dnl 105] + 0.85) < 0.06}] \
        [llength [tdc_transfer::brackets $samples 0.5]]
} {1 {} 105 1 0}

test bisect-missing {bisection down to 0.5 ps still reports an absent code missing} {
    lassign [bisected [dict merge $levels {106 1050.0 107 1068.0}]] rounds samples
    dict get [tdc_transfer::analyse $samples] missing
} 105

test brackets-known {brackets are the adjacent samples with different codes} {
    tdc_transfer::brackets {{0 1} {4 1} {8 2} {8.3 3} {12 3}} 0.5
} {{4 8 1 2}}

test next-points {the next points are the bracket middles} {
    tdc_transfer::next_points {{0 1} {4 1} {8 2} {12 4}} 0.5
} {6.0 10.0}

test brackets-width {a width that is not a number is an error} -body {
    tdc_transfer::brackets {{0 1} {4 2}} wide
} -returnCodes error -match glob -result {bracket width must be*}

# coarse boundary and the sweep LSB away from it

test boundary-codes {the codes either side of the coarse rise} {
    tdc_transfer::boundary_codes {{130 6 83} {100 5 80} {120 6 82} {110 5 81}}
} {81 82}

test boundary-codes-none {a sweep within one coarse count is an error} -body {
    tdc_transfer::boundary_codes {{100 5 80} {110 5 81}}
} -returnCodes error -match glob -result {*crosses no coarse boundary*}

test lsb-away {codes touching the boundary are left out of the LSB} {
    set r [dict create widths {100 10.0 101 20.0 102 10.0 103 4.0}]
    list [tdc_transfer::lsb_away_from $r {101 103}] [tdc_transfer::lsb_away_from $r {}]
} {10.0 11.0}

test lsb-away-none {leaving out every code is an error} -body {
    tdc_transfer::lsb_away_from [dict create widths {100 10.0}] {100}
} -returnCodes error -match glob -result {no code*}

# LSB estimate and raw brackets

proc falling {lsb} {
    set rows {}
    foreach t {3000 3040 3080 3120} {
        lappend rows [list $t 5 [expr {20 - ($t - 3000) / $lsb}]]
    }
    foreach t {3160 3200 3240} {
        lappend rows [list $t 6 [expr {30 - ($t - 3160) / $lsb}]]
    }
    return $rows
}

test fine-lsb-known {10 ps and 20 ps a code read as such, in either order} {
    list [format %.2f [tdc_transfer::fine_lsb [falling 10]]] \
        [format %.2f [tdc_transfer::fine_lsb [lreverse [falling 20]]]]
} {10.00 20.00}

test fine-lsb-rising {a fine count that rises with the interval is an error} -body {
    tdc_transfer::fine_lsb {{100 5 1} {110 5 2} {120 5 3}}
} -returnCodes error -match glob -result {*does not fall*}

test fine-lsb-single {one point a coarse count gives no slope} -body {
    tdc_transfer::fine_lsb {{100 5 1} {110 6 2}}
} -returnCodes error -match glob -result {*does not fall*}

test raw-brackets {a change of either count is an edge} {
    tdc_transfer::raw_brackets {{20 5 9} {0 5 10} {10 5 10} {30 6 9} {30.4 6 8}} 0.5
} {15.0 25.0}

# the sweep with the column bench's own settings on an ideal converter

source [file join $here .. scripts tdc_code.tcl]

# Ticks every tau ps from 5 ps, residue offset a of 30 ps, 10 ps a fine count
proc ideal {tau intervals} {
    set rows {}
    foreach t $intervals {
        set c [expr {int(ceil(($t - 5.0) / $tau))}]
        set residue [expr {5.0 + $c * $tau - $t + 30.0}]
        lappend rows [list $t $c [expr {int(floor($residue / 10.0))}]]
    }
    return $rows
}

proc swept {tau k} {
    # settings of benches/column.tcl
    set sweep [tdc_transfer::sweep [list ideal $tau] 3000.0 36.0 12 4 8]
    set samples {}
    set coded {}
    foreach row [dict get $sweep rows] {
        lassign $row t c f
        set code [tdc_code::code [lrepeat 8 $k] 0 $c $f]
        lappend samples [list $t $code]
        lappend coded [list $t $c $code]
    }
    set result [tdc_transfer::analyse $samples]
    return [list $sweep $result [tdc_transfer::lsb_away_from $result \
        [tdc_transfer::boundary_codes $coded]]]
}

test sweep-ideal {an ideal 10 ps converter reads flat, every edge closed} {
    lassign [swept 160.0 16] sweep result lsb
    list [dict get $result missing_codes] [expr {[dict get $result dnl_max] < 0.06}] \
        [format %.1f $lsb] [expr {[dict get $sweep rounds] <= 8}] \
        [llength [tdc_transfer::raw_brackets [dict get $sweep rows] [dict get $sweep width]]] \
        [expr {[llength [dict get $result widths]] >= 8}]
} {0 1 10.0 1 0 1}

test sweep-narrow {a boundary code 0.15 LSB wide is present, not missing} {
    lassign [swept 151.5 16] sweep result lsb
    set dnl [dict get $result dnl_max_signed]
    list [dict get $result missing_codes] [expr {$dnl > -0.9 && $dnl < -0.8}] [format %.1f $lsb]
} {0 1 10.0}

test sweep-one-count {a locating pass inside one tick is an error} -body {
    tdc_transfer::sweep [list ideal 2000.0] 3000.0 36.0 12 4 8
} -returnCodes error -match glob -result {*only one coarse count*}

cleanupTests
