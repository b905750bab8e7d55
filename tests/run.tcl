# Runs every tests/*.test file and closes with one "N passed, N failed" line.
# A failure named in tests/known_misses is a listed miss: printed, not fatal.
set here [file dirname [file normalize [info script]]]
set known {}
set list [file join $here known_misses]
if {[file exists $list]} {
    set handle [open $list]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest exits 0 even with failures; a non-zero exit is a crash
        puts $output
        puts "[file tail $file]: the test file did not run to its end"
        lappend unexpected [file tail $file]
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary line"
        lappend unexpected [file tail $file]
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, which counts as failed"
        incr failed $skip
        lappend unexpected [file tail $file]
    }
    incr passed $pass
    incr failed $fail
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name ni $known} {
            lappend unexpected $name
        } else {
            puts "listed miss: $name"
        }
    }
}
puts "unit: $passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
