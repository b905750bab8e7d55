# The controller's self-checking bench around the model with the ring frozen 8 rises after SP1,
# where the count must step back 8 ticks and not 0 (the logic bench runs the typical case)

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The typical hand-set values with the freeze moved to 1420 ps: 8 rises at ticks near 166 ps, as
# the block runs measured at ss_1v62_m40, ss_1v62_125 and fs_1v62_m40. Written under build/ at run
# time, so the case keeps every other value of the typical file.
proc late_freeze_params {} {
    global here
    set handle [open [file join $here cases model_typical.params]]
    set text [read $handle]
    close $handle
    if {[regsub -line {^freeze .*$} $text {freeze 1420} text] != 1} {
        error "model_typical.params has no single freeze line"
    }
    global root
    file mkdir [file join $root build tests]
    set path [file join $root build tests model_late_freeze.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run_bench {params} {
    global root
    exec make -s -C $root build/rtl/ctrl_tb.vvp
    set output [exec vvp -n [file join $root build rtl ctrl_tb.vvp] +params=$params]
    foreach name {failures reset_unknowns} {
        if {![regexp -line "^$name = (\\d+)\$" $output - value]} {
            error "the bench printed no $name line"
        }
        lappend found $value
    }
    return $found
}

test late-freeze {codes and test-mode weights hold with the freeze 8 rises after SP1} {
    run_bench [late_freeze_params]
} {0 0}

cleanupTests
