# Per-code DNL and INL of one model sweep's edge list, as CSV for the datasheet's plots
#
#   tclsh scripts/linearity_csv.tcl SWEEP_LOG CSV
set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {tdc_blocks tdc_model} {
    source [file join $root scripts $script.tcl]
}

lassign $argv log csv
if {$csv eq ""} {
    error "usage: linearity_csv.tcl SWEEP_LOG CSV"
}
set handle [open $log]
set edges [dict get [tdc_model::parse [read $handle]] edges]
close $handle
set result [tdc_model::linearity $edges]

set handle [open $csv w]
puts $handle "code,dnl_lsb,inl_lsb"
dict for {code inl} [dict get $result inl] {
    set dnl [expr {[dict exists $result dnl $code] ? [dict get $result dnl $code] : ""}]
    puts $handle "$code,$dnl,$inl"
}
close $handle
puts [format "lsb_ps = %.4f, inl_max = %.3f, dnl_max = %.3f" [dict get $result lsb] \
    [dict get $result inl_max] [dict get $result dnl_max]]
