# Code arithmetic of the column, bit for bit as in rtl/tdc_ctrl.sv

namespace eval tdc_code {
    namespace export phase coarse weights weighted_count code ones
}

proc tdc_code::integer_in {value low high what} {
    if {![string is entier -strict $value] || $value < $low || $value > $high} {
        error "$what must be an integer from $low to $high, not \"$value\""
    }
    return $value
}

proc tdc_code::bit {state index} {
    return [expr {($state >> (($index + 8) % 8)) & 1}]
}

# Last phase to have risen in an 8-bit ring state: PH[p] high, PH[p+1] low.
# A clean state (p, p-1, p-2, p-3 high, the rest low) wins over a bubbled one;
# with neither, 0, as in the RTL.
proc tdc_code::phase {state} {
    integer_in $state 0 255 "ring state"
    for {set p 0} {$p < 8} {incr p} {
        set clean 1
        for {set i 0} {$i < 8} {incr i} {
            if {[bit $state [expr {$p - $i}]] != ($i < 4)} {
                set clean 0
                break
            }
        }
        if {$clean} {
            return $p
        }
    }
    for {set p 0} {$p < 8} {incr p} {
        if {[bit $state $p] && ![bit $state [expr {$p + 1}]]} {
            return $p
        }
    }
    return 0
}

# number of ones in the Vernier thermometer
proc tdc_code::ones {word} {
    integer_in $word 0 [expr {(1 << 24) - 1}] "Vernier word"
    set count 0
    for {set i 0} {$i < 24} {incr i} {
        incr count [expr {($word >> $i) & 1}]
    }
    return $count
}

# Tick index C of SP1, the first tick after STOP. The ring freezes 4 to 11
# rises after SP1's tick, so the count steps back by the phase difference
# modulo eight, plus eight when that is under four. A negative index (STOP
# before the first tick) reads as 0 and C saturates at 8191, as in the RTL.
proc tdc_code::coarse {wraps count ring sample} {
    integer_in $wraps 0 63 "wrap count"
    integer_in $count 0 31 "counter"
    set frozen [phase $ring]
    set stop_phase [expr {([phase $sample] + 1) % 8}]
    set ticks [expr {8 * (32 * $wraps + $count - 1) + $frozen}]
    set back [expr {($frozen - $stop_phase) & 7}]
    if {$back < 4} {
        incr back 8
    }
    set c [expr {$ticks - $back}]
    return [expr {$c < 0 ? 0 : min($c, 8191)}]
}

# Weights from the 36 test-mode fine codes: a list of nine lists of four,
# pairs 0 to 7 and then the same-phase pair, each at dither 0 to 3.
# Returns kq, f0q, k (rounded half up) and f0.
proc tdc_code::weights {codes} {
    if {[llength $codes] != 9} {
        error "test codes need 9 groups, not [llength $codes]"
    }
    foreach group $codes {
        if {[llength $group] != 4} {
            error "each test-code group needs 4 dither codes: \"$group\""
        }
        foreach f $group {
            integer_in $f 0 24 "test fine code"
        }
    }
    set same [lindex $codes 8]
    set f0q [tcl::mathop::+ {*}$same]
    set kq {}
    set k {}
    for {set pair 0} {$pair < 8} {incr pair} {
        set sum [expr {[tcl::mathop::+ {*}[lindex $codes $pair]] - $f0q}]
        if {$sum < 0} {
            set sum 0
        }
        lappend kq $sum
        lappend k [expr {($sum + 2) >> 2}]
    }
    return [dict create kq $kq f0q $f0q k $k f0 [expr {($f0q + 2) >> 2}]]
}

# W(C): weights of every tick before C
proc tdc_code::weighted_count {k c} {
    if {[llength $k] != 8} {
        error "weights need 8 values, not [llength $k]"
    }
    foreach weight $k {
        integer_in $weight 0 64 "weight"
    }
    integer_in $c 0 8191 "coarse index"
    set total [tcl::mathop::+ {*}$k]
    set w [expr {($c / 8) * $total}]
    for {set j 0} {$j < $c % 8} {incr j} {
        incr w [lindex $k $j]
    }
    return $w
}

# CODE = W(C) - F + F0, held to 0 .. 32767 as in the RTL
proc tdc_code::code {k f0 c f} {
    integer_in $f0 0 32 "offset"
    integer_in $f 0 24 "fine code"
    set value [expr {[weighted_count $k $c] - $f + $f0}]
    return [expr {$value < 0 ? 0 : min($value, 32767)}]
}
