# Test-mode figures from the controller's record of one run
source [file join [file dirname [info script]] ctrl_vcd.tcl]
source [file join [file dirname [info script]] tdc_figures.tcl]

set dir $::env(SIGNOFF_DIR)
set run [ctrl_vcd::read [file join $dir ctrl_codes.vcd] [file join $dir ctrl_tests.vcd]]
if {![dict exists $run test]} {
    error "the record has no test-mode results"
}
set test [dict get $run test]
if {[dict get $test tvalid] != 1} {
    error "test mode did not finish within the run"
}
set figures [tdc_figures::testmode $test 400.0]
foreach k {0 1 2 3 4 5 6 7} {
    puts [format "fine_span = %.2f" [lindex [dict get $figures steps] $k]]
}
puts [format "tau_ps = %.3f" [dict get $figures tau_ps]]
puts [format "lsb_tm_ps = %.4f" [dict get $figures lsb_ps]]
puts [format "f0_code = %.2f" [dict get $figures f0]]
puts [format "test_errors = %d" [dict get $test terr]]
puts [format "testmode_done_ns = %.1f" [dict get $test tvalid_ns]]
puts [tdc_figures::cpu_line [file join $dir run.log]]
