# VCD reader against a recorded stand-in run of the co-simulation harness

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ctrl_vcd.tcl]
source [file join $here .. scripts tdc_code.tcl]
set cases [file join $here cases]
set run_folder [file join $cases standin]
set codes_vcd [file join $run_folder ctrl_codes.vcd]
set tests_vcd [file join $run_folder ctrl_tests.vcd]

# The stand-in column holds PH = 0x87, CNT = 3, SMP = 0x78, and VT with 8
# ones plus TM_SEL on VT[10:8] and TM_DITHER[0] on VT[11]. It answers each
# ARM with DONE after about 8 ns. MODE rises at 400 ns.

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
    set c [tdc_code::coarse 0 3 0x87 0x78]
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

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
