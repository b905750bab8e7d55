# Test-mode, LSB agreement and span-linearity figures

namespace eval tdc_figures {
    namespace export testmode lsb_error_pct span code_fall cpu_line
}

proc tdc_figures::number {value what} {
    if {![string is double -strict $value]} {
        error "$what must be a number, not \"$value\""
    }
    return $value
}

# From the test results read by ctrl_vcd::read (nwin, kq, f0q): the ring tick
# tau, the test-mode LSB (KQ are quarter LSB, so one ring period of 8 tau
# spans sum(KQ)/4 codes), the offset F0 and each pair's step in fine codes.
proc tdc_figures::testmode {test {window_ns 400.0}} {
    foreach key {nwin kq f0q} {
        if {![dict exists $test $key]} {
            error "test results lack $key"
        }
    }
    set nwin [dict get $test nwin]
    set kq [dict get $test kq]
    set f0q [dict get $test f0q]
    if {![string is entier -strict $nwin] || $nwin <= 0} {
        error "window count must be a positive integer, not \"$nwin\""
    }
    if {[llength $kq] != 8} {
        error "KQ needs 8 values, not [llength $kq]"
    }
    foreach value $kq {
        if {![string is entier -strict $value] || $value < 0} {
            error "KQ values must be integers of 0 or more, not \"$value\""
        }
    }
    number $f0q "F0Q"
    number $window_ns "window"
    set total [tcl::mathop::+ {*}$kq]
    if {$total == 0} {
        error "KQ sums to zero"
    }
    set tau [expr {1000.0 * $window_ns / $nwin}]
    set lsb [expr {8.0 * $tau * 4.0 / $total}]
    set steps [lmap value $kq {expr {$value / 4.0}}]
    return [dict create tau_ps $tau lsb_ps $lsb f0 [expr {$f0q / 4.0}] \
        offset_ps [expr {$f0q / 4.0 * $lsb}] steps $steps \
        steps_min [tcl::mathfunc::min {*}$steps] steps_max [tcl::mathfunc::max {*}$steps]]
}

proc tdc_figures::lsb_error_pct {lsb_testmode lsb_sweep} {
    number $lsb_testmode "test-mode LSB"
    number $lsb_sweep "sweep LSB"
    if {$lsb_sweep <= 0} {
        error "sweep LSB must be positive, not $lsb_sweep"
    }
    return [expr {100.0 * abs($lsb_testmode - $lsb_sweep) / $lsb_sweep}]
}

# Codes of intervals across the span against the line through the first and
# last: code_error_lsb is the largest distance from it, lsb_ps its slope.
proc tdc_figures::span {samples} {
    if {[llength $samples] < 3} {
        error "span needs at least 3 intervals, not [llength $samples]"
    }
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]]
                || ![string is entier -strict [lindex $sample 1]]} {
            error "sample \"$sample\" is not {interval code}"
        }
    }
    set samples [lsort -real -index 0 $samples]
    lassign [lindex $samples 0] t_first code_first
    lassign [lindex $samples end] t_last code_last
    if {$code_last == $code_first || $t_last == $t_first} {
        error "the end points of the span have the same code or interval"
    }
    set slope [expr {double($code_last - $code_first) / ($t_last - $t_first)}]
    set worst 0.0
    set worst_ps $t_first
    foreach sample $samples {
        lassign $sample t code
        set error [expr {$code - ($code_first + $slope * ($t - $t_first))}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_ps $t
        }
    }
    return [dict create code_error_lsb [expr {abs($worst)}] code_error_signed $worst \
        worst_interval_ps $worst_ps lsb_ps [expr {1.0 / $slope}]]
}

# Largest fall of a code below the highest one before it, for codes in the
# order of growing interval
proc tdc_figures::code_fall {codes} {
    if {[llength $codes] == 0} {
        error "no codes"
    }
    foreach code $codes {
        if {![string is entier -strict $code]} {
            error "codes must be integers, not \"$code\""
        }
    }
    set fall 0
    set best [lindex $codes 0]
    foreach code $codes {
        set fall [expr {max($fall, $best - $code)}]
        set best [expr {max($best, $code)}]
    }
    return $fall
}

# "elapsed_s = N" from the rusage report in an ngspice log. One ngspice run
# uses one thread, so this is close to its CPU time on an idle machine.
proc tdc_figures::cpu_line {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {[llength $times] == 0} {
        error "$log has no rusage report"
    }
    return [format "elapsed_s = %.1f" [lindex $times end]]
}
