# Model sweep: block runs, then the model's full-range transfer and linearity
set root [pwd]
foreach script {tdc_block_runs tdc_model} {
    source [file join $root scripts $script.tcl]
}

# The block runs cost about 17 CPU-minutes a corner, past what CI can give, so only the
# corners named run them (make model-sweep).
set corners [lindex $argv 0]
if {$::env(SIGNOFF_CORNER) ni [split $corners ,]} {
    puts stderr "model_sweep: $::env(SIGNOFF_CORNER) is not among the corners named ($corners), so nothing runs"
    exit 0
}

set top $::env(SIGNOFF_DIR)
set started [clock milliseconds]

set blocks [tdc_block_runs::measure [file join $top blocks]]
set params_path [file join $top model.params]
tdc_model::report $blocks $params_path

# Edges come from the model's static transfer, which the sweep bench checks
# against timed conversions, so the 4,000 codes need no bisection here.
set dir [file join $top sweep]
file mkdir $dir
set corrected [tdc_model::linearity [tdc_model::edges $params_path $dir corrected 300 39700]]

# before correction: the controller's reset weights, 16 a tick and no offset
set raw [tdc_model::linearity [tdc_model::edges $params_path $dir raw 300 39700 {16 16 16 16 16 16 16 16 0}]]

puts [format "lsb_ps = %.4f" [dict get $corrected lsb]]
puts [format "codes = %d" [expr {[dict get $corrected last] - [dict get $corrected first] + 1}]]
puts [format "missing_codes = %d" [dict get $corrected missing]]
puts [format "inl_lsb = %.3f" [dict get $corrected inl_max]]
puts [format "dnl_lsb = %.3f" [dict get $corrected dnl_max]]
puts [format "inl_raw_lsb = %.3f" [dict get $raw inl_max]]
puts [format "dnl_raw_lsb = %.3f" [dict get $raw dnl_max]]
puts [format "elapsed_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
