# Span figures from the controller's record: codes of the five intervals after test
# mode, then the dark-count slots. Arguments: the five intervals in ps.
source [file join [file dirname [info script]] ctrl_vcd.tcl]
source [file join [file dirname [info script]] tdc_figures.tcl]

if {[llength $argv] != 5} {
    error "usage: span_post.tcl t0_ps t1_ps t2_ps t3_ps t4_ps"
}
set dir $::env(SIGNOFF_DIR)
set run [ctrl_vcd::read [file join $dir ctrl_codes.vcd] [file join $dir ctrl_tests.vcd]]
if {![dict exists $run test] || [dict get $run test tvalid] != 1} {
    error "test mode did not finish within the run"
}
set after [dict get $run test tvalid_ns]
set slots {}
foreach conversion [dict get $run conversions] {
    if {[dict get $conversion time_ns] > $after} {
        lappend slots $conversion
    }
}
if {[llength $slots] != 7} {
    error "expected 7 slots after test mode, found [llength $slots]"
}

# intervals across the span
set samples {}
foreach interval $argv conversion [lrange $slots 0 4] {
    if {[dict get $conversion hit] != 1} {
        error "no hit for the interval of $interval ps"
    }
    lappend samples [list $interval [dict get $conversion code]]
    puts [format "code_%05d = %d" [expr {round($interval)}] [dict get $conversion code]]
}
set span [tdc_figures::span $samples]
puts [format "lsb_ps = %.4f" [dict get $span lsb_ps]]
puts [format "code_error_lsb = %.3f" [dict get $span code_error_lsb]]

# dark count 20 ns before START, return 10 ns after it
lassign [lindex $samples 0] t_first code_first
set slope [expr {1.0 / [dict get $span lsb_ps]}]
set late [lindex $slots 5]
set expected [expr {$code_first + $slope * (10000.0 - $t_first)}]
puts [format "early_stop_hit = %d" [dict get $late hit]]
puts [format "early_stop_error_lsb = %.3f" [expr {abs([dict get $late code] - $expected)}]]
puts [format "dark_only_hit = %d" [dict get [lindex $slots 6] hit]]
puts [tdc_figures::cpu_line [file join $dir run.log]]
