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

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
