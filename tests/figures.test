# Test-mode, LSB-agreement and span-linearity figures

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tdc_figures.tcl]

proc rounded {values {digits 3}} {
    lmap value $values {format %.${digits}f $value}
}

# test mode

set typical {nwin 2564 kq {64 62 61 66 67 58 70 63} f0q 10}

test testmode-known {tau, LSB and offset from a typical window and test sums} {
    set r [tdc_figures::testmode $typical]
    rounded [list [dict get $r tau_ps] [dict get $r lsb_ps] [dict get $r f0] [dict get $r offset_ps]]
} {156.006 9.769 2.500 24.424}

test testmode-steps {each pair's step in fine codes, and the extremes} {
    set r [tdc_figures::testmode $typical]
    list [rounded [dict get $r steps] 2] [rounded [dict get $r steps_min] 2] \
        [rounded [dict get $r steps_max] 2]
} {{16.00 15.50 15.25 16.50 16.75 14.50 17.50 15.75} 14.50 17.50}

test testmode-fast {a fast ring (more ticks) gives a smaller tau and LSB} {
    set r [tdc_figures::testmode {nwin 4300 kq {64 64 64 64 64 64 64 64} f0q 0}]
    rounded [list [dict get $r tau_ps] [dict get $r lsb_ps]]
} {93.023 5.814}

test testmode-short-kq {seven KQ values are an error} -body {
    tdc_figures::testmode {nwin 2564 kq {64 62 61 66 67 58 70} f0q 10}
} -returnCodes error -match glob -result {KQ needs 8 values*}

test testmode-zero-window {a zero window count is an error} -body {
    tdc_figures::testmode [dict replace $typical nwin 0]
} -returnCodes error -match glob -result {window count must be*}

test testmode-garbled {a KQ value that is not a number is an error} -body {
    tdc_figures::testmode [dict replace $typical kq {64 62 61 x 67 58 70 63}]
} -returnCodes error -match glob -result {KQ values must be*}

test testmode-zero-kq {KQ summing to zero is an error, not an infinite LSB} -body {
    tdc_figures::testmode {nwin 2564 kq {0 0 0 0 0 0 0 0} f0q 0}
} -returnCodes error -match glob -result {KQ sums to zero}

test testmode-missing {test results without F0Q are an error} -body {
    tdc_figures::testmode {nwin 2564 kq {64 62 61 66 67 58 70 63}}
} -returnCodes error -match glob -result {test results lack f0q}

test testmode-window {a 200 ns window halves tau} {
    format %.3f [dict get [tdc_figures::testmode $typical 200.0] tau_ps]
} 78.003

# LSB agreement

test lsb-error-known {test-mode LSB 2.3% under the sweep} {
    format %.3f [tdc_figures::lsb_error_pct 9.7695 10.0]
} 2.305

test lsb-error-both-sides {over and under give the same magnitude} {
    rounded [list [tdc_figures::lsb_error_pct 10.5 10.0] [tdc_figures::lsb_error_pct 9.5 10.0]]
} {5.000 5.000}

test lsb-error-reference {the sweep LSB is the reference} {
    format %.3f [tdc_figures::lsb_error_pct 10.0 9.5]
} 5.263

test lsb-error-garbled {a missing sweep LSB is an error} -body {
    tdc_figures::lsb_error_pct 9.77 {}
} -returnCodes error -match glob -result {sweep LSB must be a number*}

# span linearity

set line {{300 30} {10150 1015} {20000 2000} {29850 2985} {39700 3970}}

test span-straight {codes on the line: no error, 10 ps LSB} {
    set r [tdc_figures::span $line]
    rounded [list [dict get $r code_error_lsb] [dict get $r lsb_ps]]
} {0.000 10.000}

test span-worst-first {+2 at the second interval and -1 at the fourth} {
    set r [tdc_figures::span [lreplace [lreplace $line 1 1 {10150 1017}] 3 3 {29850 2984}]]
    list [rounded [dict get $r code_error_signed]] [dict get $r worst_interval_ps]
} {2.000 10150}

test span-worst-last {-1 at the second interval and -2 at the fourth} {
    set r [tdc_figures::span [lreplace [lreplace $line 1 1 {10150 1014}] 3 3 {29850 2983}]]
    list [rounded [dict get $r code_error_signed]] [dict get $r worst_interval_ps]
} {-2.000 29850}

test span-order {samples in any order give the same answer} {
    set r [tdc_figures::span [lreverse [lreplace $line 2 2 {20000 2003}]]]
    rounded [list [dict get $r code_error_lsb] [dict get $r lsb_ps]]
} {3.000 10.000}

test span-lsb-scale {half the codes over the span is twice the LSB} {
    format %.3f [dict get [tdc_figures::span {{300 15} {20000 1000} {39700 1985}}] lsb_ps]
} 20.000

test span-too-few {two intervals are an error} -body {
    tdc_figures::span {{300 30} {39700 3970}}
} -returnCodes error -match glob -result {span needs at least 3*}

test span-garbled {an interval without a code is an error} -body {
    tdc_figures::span {{300 30} {20000} {39700 3970}}
} -returnCodes error -match glob -result {sample "20000" is not*}

test span-flat {equal end codes are an error} -body {
    tdc_figures::span {{300 30} {20000 30} {39700 30}}
} -returnCodes error -match glob -result {the end points*}

# code fall near a tick

test code-fall-rising {codes that never fall give 0} {
    tdc_figures::code_fall {-22 -21 -21 -20 -19}
} 0

test code-fall-dip {a dip counts from the highest code before it, not the one just before} {
    tdc_figures::code_fall {-4 -2 -3 -5 -8 -1}
} 6

test code-fall-one {a single code gives 0} {
    tdc_figures::code_fall {7}
} 0

test code-fall-garbled {a code that is not an integer is an error} -body {
    tdc_figures::code_fall {-3 x -2}
} -returnCodes error -match glob -result {codes must be integers*}

# run time

test cpu-line {the last rusage report of a log} {
    set log [makeFile "Total elapsed time (seconds) = 0.2 \nTotal elapsed time (seconds) = 41.37 \n" rusage.log]
    tdc_figures::cpu_line $log
} {elapsed_s = 41.4}

test cpu-line-missing {a log without rusage is an error} -body {
    tdc_figures::cpu_line [makeFile "no report here" plain.log]
} -returnCodes error -match glob -result {*has no rusage report}

cleanupTests
