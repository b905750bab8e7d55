# The controller's self-checking bench around the model with the ring frozen 8 rises after SP1,
# where the count must step back 8 ticks and not 0 (the logic bench runs the typical case)

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc run_bench {params} {
    global root
    exec make -s -C $root build/rtl/ctrl_tb.vvp
    set output [exec vvp -n [file join $root build rtl ctrl_tb.vvp] +params=[file join $root tests cases $params]]
    foreach name {failures reset_unknowns} {
        if {![regexp -line "^$name = (\\d+)\$" $output - value]} {
            error "the bench printed no $name line"
        }
        lappend found $value
    }
    return $found
}

test late-freeze {codes and test-mode weights hold with the freeze 8 rises after SP1} {
    run_bench model_late_freeze.params
} {0 0}

cleanupTests
