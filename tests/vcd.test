# VCD reader on short hand-written records

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ctrl_vcd.tcl]
source [file join $here .. scripts tdc_code.tcl]

# The records are written to a temporary folder at run time, so that no VCD file is tracked.
set cases [file join [::tcltest::temporaryDirectory] vcd_cases]
file delete -force $cases
file mkdir [file join $cases standin]
proc write_case {name text} {
    global cases
    set handle [open [file join $cases $name] w]
    puts -nonewline $handle [string trimleft $text \n]
    close $handle
}

# Three conversions with code 232, the 36 test steps (one dither setting each), then fifteen
# conversions with code 22. The sums grow by 8 + ones(TM_SEL) + TM_DITHER[0] a step, and
# F0Q is taken from each KQ byte at the end.
write_case standin/ctrl_codes.vcd {
$timescale 1 ps $end
$var wire 1 v xctrl.d_valid $end
$var wire 1 h xctrl.d_hit $end
$var wire 1 t xctrl.d_tm_dither_1 $end
$var wire 1 u xctrl.d_tm_dither_0 $end
$var wire 1 A xctrl.d_code_7 $end
$var wire 1 B xctrl.d_code_6 $end
$var wire 1 C xctrl.d_code_5 $end
$var wire 1 D xctrl.d_code_4 $end
$var wire 1 E xctrl.d_code_3 $end
$var wire 1 F xctrl.d_code_2 $end
$var wire 1 G xctrl.d_code_1 $end
$var wire 1 H xctrl.d_code_0 $end
$var wire 1 I xctrl.d_crs_3 $end
$var wire 1 J xctrl.d_crs_2 $end
$var wire 1 K xctrl.d_crs_1 $end
$var wire 1 L xctrl.d_crs_0 $end
$var wire 1 M xctrl.d_fine_3 $end
$var wire 1 N xctrl.d_fine_2 $end
$var wire 1 O xctrl.d_fine_1 $end
$var wire 1 P xctrl.d_fine_0 $end
$enddefinitions $end
$dumpvars
0v 0h 0t 0u 0A 0B 0C 0D 0E 0F 0G 0H
0I 0J 0K 0L 0M 0N 0O 0P
$end
#120000 1h 1A 1B 1C 0D 1E 0F 0G 0H 1I 1J 1K 1L 1M 0N 0O 0P
#126036 1v
#136036 0v
#276036 1v
#286036 0v
#426036 1v
#436036 0v
#1131036 0t 1u
#1221036 1t 0u
#1311036 1t 1u
#1401036 0t 0u
#1491036 0t 1u
#1581036 1t 0u
#1671036 1t 1u
#1761036 0t 0u
#1851036 0t 1u
#1941036 1t 0u
#2031036 1t 1u
#2121036 0t 0u
#2211036 0t 1u
#2301036 1t 0u
#2391036 1t 1u
#2481036 0t 0u
#2571036 0t 1u
#2661036 1t 0u
#2751036 1t 1u
#2841036 0t 0u
#2931036 0t 1u
#3021036 1t 0u
#3111036 1t 1u
#3201036 0t 0u
#3291036 0t 1u
#3381036 1t 0u
#3471036 1t 1u
#3561036 0t 0u
#3651036 0t 1u
#3741036 1t 0u
#3831036 1t 1u
#3921036 0t 0u
#4011036 0t 1u
#4101036 1t 0u
#4191036 1t 1u
#4281036 0t 0u
#4340000 0A 0B 0C 1D 0E 1F 1G 0H
#4346036 1v
#4356036 0v
#4496036 1v
#4506036 0v
#4646036 1v
#4656036 0v
#4796036 1v
#4806036 0v
#4946036 1v
#4956036 0v
#5096036 1v
#5106036 0v
#5246036 1v
#5256036 0v
#5396036 1v
#5406036 0v
#5546036 1v
#5556036 0v
#5696036 1v
#5706036 0v
#5846036 1v
#5856036 0v
#5996036 1v
#6006036 0v
#6146036 1v
#6156036 0v
#6296036 1v
#6306036 0v
#6446036 1v
#6456036 0v
}
write_case standin/ctrl_tests.vcd {
$timescale 1 ps $end
$var wire 1 ! xctrl.d_nwin_4 $end
$var wire 1 % xctrl.d_nwin_3 $end
$var wire 1 & xctrl.d_nwin_2 $end
$var wire 1 ' xctrl.d_nwin_1 $end
$var wire 1 ( xctrl.d_nwin_0 $end
$var wire 1 ) xctrl.d_kq_61 $end
$var wire 1 * xctrl.d_kq_60 $end
$var wire 1 + xctrl.d_kq_59 $end
$var wire 1 , xctrl.d_kq_58 $end
$var wire 1 - xctrl.d_kq_57 $end
$var wire 1 . xctrl.d_kq_56 $end
$var wire 1 / xctrl.d_kq_53 $end
$var wire 1 0 xctrl.d_kq_52 $end
$var wire 1 1 xctrl.d_kq_51 $end
$var wire 1 2 xctrl.d_kq_50 $end
$var wire 1 3 xctrl.d_kq_49 $end
$var wire 1 4 xctrl.d_kq_48 $end
$var wire 1 5 xctrl.d_kq_45 $end
$var wire 1 6 xctrl.d_kq_44 $end
$var wire 1 7 xctrl.d_kq_43 $end
$var wire 1 8 xctrl.d_kq_42 $end
$var wire 1 9 xctrl.d_kq_41 $end
$var wire 1 : xctrl.d_kq_40 $end
$var wire 1 ; xctrl.d_kq_37 $end
$var wire 1 < xctrl.d_kq_36 $end
$var wire 1 = xctrl.d_kq_35 $end
$var wire 1 > xctrl.d_kq_34 $end
$var wire 1 ? xctrl.d_kq_33 $end
$var wire 1 @ xctrl.d_kq_32 $end
$var wire 1 A xctrl.d_kq_29 $end
$var wire 1 B xctrl.d_kq_28 $end
$var wire 1 C xctrl.d_kq_27 $end
$var wire 1 D xctrl.d_kq_26 $end
$var wire 1 E xctrl.d_kq_25 $end
$var wire 1 F xctrl.d_kq_24 $end
$var wire 1 G xctrl.d_kq_21 $end
$var wire 1 H xctrl.d_kq_20 $end
$var wire 1 I xctrl.d_kq_19 $end
$var wire 1 J xctrl.d_kq_18 $end
$var wire 1 K xctrl.d_kq_17 $end
$var wire 1 L xctrl.d_kq_16 $end
$var wire 1 M xctrl.d_kq_13 $end
$var wire 1 N xctrl.d_kq_12 $end
$var wire 1 O xctrl.d_kq_11 $end
$var wire 1 P xctrl.d_kq_10 $end
$var wire 1 Q xctrl.d_kq_9 $end
$var wire 1 R xctrl.d_kq_8 $end
$var wire 1 S xctrl.d_kq_5 $end
$var wire 1 T xctrl.d_kq_4 $end
$var wire 1 U xctrl.d_kq_3 $end
$var wire 1 V xctrl.d_kq_2 $end
$var wire 1 W xctrl.d_kq_1 $end
$var wire 1 X xctrl.d_kq_0 $end
$var wire 1 Y xctrl.d_f0q_5 $end
$var wire 1 Z xctrl.d_f0q_4 $end
$var wire 1 [ xctrl.d_f0q_3 $end
$var wire 1 ] xctrl.d_f0q_2 $end
$var wire 1 ^ xctrl.d_f0q_1 $end
$var wire 1 _ xctrl.d_f0q_0 $end
$var wire 1 ` xctrl.d_tvalid $end
$var wire 1 a xctrl.d_terr $end
$enddefinitions $end
$dumpvars
0! 0% 0& 0' 0( 0) 0* 0+ 0, 0- 0. 0/ 00 01 02 03
04 05 06 07 08 09 0: 0; 0< 0= 0> 0? 0@ 0A 0B 0C
0D 0E 0F 0G 0H 0I 0J 0K 0L 0M 0N 0O 0P 0Q 0R 0S
0T 0U 0V 0W 0X 0Y 0Z 0[ 0] 0^ 0_ 0` 0a
$end
#996100 1! 0% 0& 1' 1(
#1086036 1U
#1176036 1T 0U 1X
#1266036 1U
#1356036 1S 0T 0U 1W 0X
#1446036 1O 1R
#1536036 1N 0O 1Q
#1626036 1O 1P 0Q 0R
#1716036 1M 0N 0O 1Q
#1806036 1I 1L
#1896036 1H 0I 1K
#1986036 1I 1J 0K 0L
#2076036 1G 0H 0I 1K
#2166036 1C 1E
#2256036 1B 0C 1D 0E 1F
#2346036 1C 1E
#2436036 1A 0B 0D 0F
#2526036 1= 1@
#2616036 1< 0= 1?
#2706036 1= 1> 0? 0@
#2796036 1; 0< 0= 1?
#2886036 17 19
#2976036 16 07 18 09 1:
#3066036 17 19
#3156036 15 06 08 0:
#3246036 11 13
#3336036 10 01 12 03 14
#3426036 11 13
#3516036 1/ 00 02 04
#3606036 1+ 1- 1.
#3696036 1* 0+ 1,
#3786036 1) 0* 0, 0.
#3876036 1+ 1,
#3966036 1[
#4056036 1Z 0[ 1_
#4146036 1[
#4236036 1Y 0Z 0[ 1^ 0_
#4276101 0) 0- 0/ 03 05 09 0; 0? 0A 0E 0G 0K 0M 0Q 0S 0W 1`
}
write_case vcd_truncated.vcd {
$timescale 1 ps $end
$var wire 1 v xctrl.d_valid $end
$var wire 1 h xctrl.d_hit $end
$var wire 1 t xctrl.d_tm_dither_1 $end
$var wire 1 u xctrl.d_tm_dither_0 $end
$var wire 1 A xctrl.d_code_7
}
write_case vcd_unknown_code.vcd {
$timescale 1 ps $end
$var wire 1 v xctrl.d_valid $end
$var wire 1 h xctrl.d_hit $end
$var wire 1 a xctrl.d_code_1 $end
$var wire 1 b xctrl.d_code_0 $end
$var wire 1 c xctrl.d_crs_0 $end
$var wire 1 f xctrl.d_fine_0 $end
$enddefinitions $end
$dumpvars 0v 0h 0a 0b 0c 0f $end
#100000 1v 1h xa 1b
#110000 0v
}
set run_folder [file join $cases standin]
set codes_vcd [file join $run_folder ctrl_codes.vcd]
set tests_vcd [file join $run_folder ctrl_tests.vcd]

# The records stand for a column that holds PH = 0x87, CNT = 3, SMP = 0x78 and eight Vernier
# ones, so a fine code of 8.

test conversions-count {every VALID pulse is one conversion} {
    llength [dict get [ctrl_vcd::read $codes_vcd $tests_vcd] conversions]
} 18

test conversion-first {the first conversion, with reset weights} {
    set first [lindex [dict get [ctrl_vcd::read $codes_vcd] conversions] 0]
    list [format %.3f [dict get $first time_ns]] [dict get $first hit] [dict get $first code] \
        [dict get $first crs] [dict get $first fine]
} {126.036 1 232 15 8}

test conversion-after-test {the last conversion uses the measured weights} {
    set last [lindex [dict get [ctrl_vcd::read $codes_vcd] conversions] end]
    list [dict get $last code] [dict get $last crs] [dict get $last fine]
} {22 15 8}

test test-results {window count, test sums and flags} {
    set test [dict get [ctrl_vcd::read $codes_vcd $tests_vcd] test]
    list [dict get $test nwin] [dict get $test kq] [dict get $test f0q] \
        [dict get $test tvalid] [dict get $test terr] [format %.3f [dict get $test tvalid_ns]]
} {19 {0 4 4 8 4 8 8 12} 34 1 0 4276.101}

test file-order {the files may come in either order} {
    set test [dict get [ctrl_vcd::read $tests_vcd $codes_vcd] test]
    dict get $test kq
} {0 4 4 8 4 8 8 12}

test agrees-with-reference {codes match the reference arithmetic on the stand-in state} {
    set run [ctrl_vcd::read $codes_vcd $tests_vcd]
    # frozen at phase 3 and SP1 at phase 7: four rises back, so C is 15 as the stand-in's codes assume
    set c [tdc_code::coarse 0 3 0x0f 0x78]
    set groups {}
    for {set pair 0} {$pair < 9} {incr pair} {
        set sel [expr {$pair < 8 ? $pair : 0}]
        set group {}
        for {set d 0} {$d < 4} {incr d} {
            lappend group [expr {8 + [tdc_code::ones $sel] + ($d & 1)}]
        }
        lappend groups $group
    }
    set weights [tdc_code::weights $groups]
    list [expr {[dict get $weights kq] eq [dict get $run test kq]}] \
        [expr {[dict get $weights f0q] == [dict get $run test f0q]}] \
        [tdc_code::code {16 16 16 16 16 16 16 16} 0 $c 8] \
        [tdc_code::code [dict get $weights k] [dict get $weights f0] $c 8]
} {1 1 232 22}

test run-folder {a run folder reads as its two files} {
    set run [ctrl_vcd::read $run_folder]
    list [llength [dict get $run conversions]] [dict get $run test nwin]
} {18 19}

test empty-folder {a folder without VCD files is an error} -body {
    ctrl_vcd::read [file join $cases]
} -returnCodes error -match glob -result {*holds no ctrl_*.vcd}

test codes-only {without the test file there are no test results} {
    dict exists [ctrl_vcd::read $codes_vcd] test
} 0

test unknown-bit {an unknown code bit at VALID is an error} -body {
    ctrl_vcd::read [file join $cases vcd_unknown_code.vcd]
} -returnCodes error -match glob -result {field code has bit 1 at x}

test truncated {a file cut in its header is an error} -body {
    ctrl_vcd::read [file join $cases vcd_truncated.vcd]
} -returnCodes error -match glob -result {*no $enddefinitions}

test missing-file {a missing file is an error} -body {
    ctrl_vcd::read [file join $cases no_such.vcd]
} -returnCodes error -match glob -result {couldn't open*}

test no-files {no file at all is an error} -body {
    ctrl_vcd::read
} -returnCodes error -match glob -result {usage:*}

# fine codes of the test steps

proc snapshots {} {
    set kq 0
    set f0q 0
    set list {}
    for {set step 0} {$step < 36} {incr step} {
        set pair [expr {$step / 4}]
        set code [expr {$pair < 8 ? 12 + $pair + ($step & 3) : 3 + ($step & 3)}]
        if {$pair < 8} {
            set kq [expr {$kq + ($code << (8 * $pair))}]
        } else {
            incr f0q $code
        }
        lappend list [list $kq $f0q]
    }
    return $list
}

test step-codes {each step's code from the sums at its end} {
    set codes [ctrl_vcd::step_codes [snapshots]]
    list [lrange $codes 0 5] [lrange $codes 28 end]
} {{12 13 14 15 13 14} {19 20 21 22 3 4 5 6}}

test step-codes-short {a record without 36 steps gives no codes} {
    ctrl_vcd::step_codes [lrange [snapshots] 1 end]
} {}

cleanupTests
