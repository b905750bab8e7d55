# Code arithmetic: phase decoding, coarse count, test-mode weights, CODE

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tdc_code.tcl]
source [file join $here .. scripts tdc_transfer.tcl]

# phase decoding

test phase-reset {the reset state reads as phase 7} {
    tdc_code::phase 0xf0
} 7

test phase-clean {every clean state gives its last risen phase} {
    set found {}
    foreach state {0x87 0x0f 0x1e 0x3c 0x78 0xf0 0xe1 0xc3} {
        lappend found [tdc_code::phase $state]
    }
    set found
} {2 3 4 5 6 7 0 1}

test phase-bubble {a bubbled state takes the first high-then-low edge} {
    tdc_code::phase 0xb0
} 5

test phase-range {a state above 8 bits is an error} -body {
    tdc_code::phase 256
} -returnCodes error -match glob -result {ring state must be*}

test phase-garbled {a non-numeric state is an error} -body {
    tdc_code::phase 0xzz
} -returnCodes error -match glob -result {ring state must be*}

test ones-bubble {ones are counted, not the thermometer edge} {
    tdc_code::ones 0b1011111
} 6

# coarse count

test coarse-no-wrap {frozen at phase 2, count 3, SP1 at phase 7: the phases are 3 apart, so the ring froze 11 rises after SP1} {
    tdc_code::coarse 0 3 0x87 0x78
} 7

test coarse-wrap {one wrap, count 5, frozen at 3, SP1 at phase 0: 3 apart, so 11 rises} {
    tdc_code::coarse 1 5 0x0f 0xf0
} 280

test coarse-back-sign {frozen at phase 0 with SP1 at phase 5 steps back 11, not 5: 8 - 11 reads as 0} {
    tdc_code::coarse 0 2 0xe1 0x1e
} 0

test coarse-back-sign-window {frozen at phase 0 with SP1 at phase 3 steps back 5, not 3 or 11} {
    tdc_code::coarse 0 3 0xe1 0x87
} 11

test coarse-window-low {phases 4 apart: the ring froze 4 rises after SP1, not 12} {
    tdc_code::coarse 0 3 0x87 0x3c
} 14

test coarse-window-high {frozen at phase 3, SP1 at phase 0, count 3: 11 rises back, not 3} {
    tdc_code::coarse 0 3 0x0f 0xf0
} 8

test coarse-before-first {STOP before the first tick reads as 0} {
    tdc_code::coarse 0 0 0xf0 0xf0
} 0

test coarse-garbled {a count above 5 bits is an error} -body {
    tdc_code::coarse 0 32 0x87 0x78
} -returnCodes error -match glob -result {counter must be*}

# weights

set f0_dither {2 2 3 3}
set kq_true {64 62 61 66 67 58 70 63}
proc test_codes {kq f0_dither} {
    set codes {}
    foreach sum $kq {
        set group {}
        for {set d 0} {$d < 4} {incr d} {
            lappend group [expr {[lindex $f0_dither $d] + $sum / 4 + ($d < $sum % 4)}]
        }
        lappend codes $group
    }
    lappend codes $f0_dither
    return $codes
}

test weights-known {sums, half-up rounding and offset} {
    set w [tdc_code::weights [test_codes $kq_true $f0_dither]]
    list [dict get $w kq] [dict get $w f0q] [dict get $w k] [dict get $w f0]
} {{64 62 61 66 67 58 70 63} 10 {16 16 15 17 17 15 18 16} 3}

test weights-short {eight groups are an error} -body {
    tdc_code::weights [lrange [test_codes $kq_true $f0_dither] 0 7]
} -returnCodes error -match glob -result {test codes need 9 groups*}

test weights-garbled {a fine code that is not a number is an error} -body {
    tdc_code::weights [lreplace [test_codes $kq_true $f0_dither] 3 3 {16 16 x 16}]
} -returnCodes error -match glob -result {test fine code must be*}

# W(C) and CODE

test weighted-count {W(C) over whole periods and a part period} {
    set k {16 16 15 17 17 15 18 16}
    list [tdc_code::weighted_count $k 0] [tdc_code::weighted_count $k 3] \
        [tdc_code::weighted_count $k 8] [tdc_code::weighted_count $k 13]
} {0 47 130 211}

test code-reset-weights {the RTL bench conversion with reset weights} {
    tdc_code::code {16 16 16 16 16 16 16 16} 0 288 9
} 4599

test code-fine-sign {a larger fine code gives a smaller code} {
    set k {16 16 15 17 17 15 18 16}
    expr {[tdc_code::code $k 3 13 4] - [tdc_code::code $k 3 13 9]}
} 5

test code-clamp {codes below zero read as 0} {
    tdc_code::code {16 16 16 16 16 16 16 16} 0 0 7
} 0

test code-garbled {a fine code above 24 is an error} -body {
    tdc_code::code {16 16 16 16 16 16 16 16} 0 10 25
} -returnCodes error -match glob -result {fine code must be*}

# Fractional steps: every pair has the true step, the fine quantiser has
# phase phi, and dither d adds d/4 LSB to the residue. Tick n is at n*step
# (in LSB); a STOP at t has SP1 = floor(t/step) + 1 and residue SP1*step - t.

proc dithered_codes {step phi {dithers {0 1 2 3}}} {
    set codes {}
    for {set pair 0} {$pair < 9} {incr pair} {
        set group {}
        foreach d {0 1 2 3} {
            set used [lindex $dithers $d]
            set base [expr {$pair < 8 ? $step : 0.0}]
            lappend group [expr {int(floor($base + $phi + $used / 4.0))}]
        }
        lappend codes $group
    }
    return $codes
}

proc boundary_dnl {step phi {dithers {0 1 2 3}}} {
    set w [tdc_code::weights [dithered_codes $step $phi $dithers]]
    set boundary [expr {20 * $step}]
    set samples {}
    for {set i -300} {$i <= 300} {incr i} {
        set t [expr {$boundary + $i / 100.0 + 0.005}]
        set c [expr {int(floor($t / $step)) + 1}]
        set f [expr {int(floor($c * $step - $t + $phi))}]
        set code [tdc_code::code [dict get $w k] [dict get $w f0] $c $f]
        lappend samples [list [expr {10.0 * $t}] $code]
    }
    set worst 0.0
    dict for {c width} [dict get [tdc_transfer::analyse $samples] widths] {
        set worst [expr {max($worst, abs($width / 10.0 - 1.0))}]
    }
    return $worst
}

foreach step {15.95 15.05 15.5} {
    foreach phi {0.0 0.02 0.25 0.5 0.75 0.97} {
        test dither-$step-$phi "boundary code within 0.75 LSB, step $step, phase $phi" \
            -body {expr {[boundary_dnl $step $phi] <= 0.76}} -result 1
    }
}

test dither-single-shot {without dither, step 15.95 at phase 0.02 leaves the boundary 0.95 LSB off} {
    format %.2f [boundary_dnl 15.95 0.02 {0 0 0 0}]
} 0.95

test dither-single-shot-low {without dither, step 15.05 at phase 0.97 leaves the boundary 0.95 LSB off} {
    format %.2f [boundary_dnl 15.05 0.97 {0 0 0 0}]
} 0.95

cleanupTests
