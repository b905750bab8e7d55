# CPU seconds (user plus system) of the ngspice run that calls this through
# its shell command, found among this process's ancestors.

proc stat_fields {pid} {
    set handle [open /proc/$pid/stat]
    set text [read $handle]
    close $handle
    # the command name sits in parentheses and may hold spaces
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "/proc/$pid/stat cannot be read"
    }
    return [concat [list $pid [string range $text [expr {$open + 1}] [expr {$close - 1}]]] \
        [string range $text [expr {$close + 2}] end]]
}

proc cpu_seconds {pid} {
    set fields [stat_fields $pid]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc ancestor_named {name} {
    set pid [pid]
    for {set level 0} {$level < 6} {incr level} {
        set fields [stat_fields $pid]
        if {[lindex $fields 1] eq $name} {
            return $pid
        }
        set pid [lindex $fields 3]
        if {$pid <= 1} break
    }
    error "no $name process above this one"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [format "cpu_s = %.1f" [cpu_seconds [ancestor_named ngspice]]]
}
