# Reader for the controller VCD files written by eprvcd in benches/ctrl_harness.sp

namespace eval ctrl_vcd {
    namespace export read

    variable units_fs {s 1000000000000000 ms 1000000000000 us 1000000000 ns 1000000 ps 1000 fs 1}
}

# time unit of one file in fs
proc ctrl_vcd::timescale_fs {text} {
    variable units_fs
    if {![regexp {\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end} $text -> number unit]} {
        error "VCD has no \$timescale"
    }
    return [expr {$number * [dict get $units_fs $unit]}]
}

# Split a node name such as xctrl.d_code_14 into field and bit; scalars get bit -1.
proc ctrl_vcd::field_of {name} {
    set name [string tolower [lindex [split $name .] end]]
    regsub {^d_} $name {} name
    if {[regexp {^(.+)_(\d+)$} $name -> field bit]} {
        return [list $field $bit]
    }
    return [list $name -1]
}

# events of one file as {time_ns field bit value}
proc ctrl_vcd::events {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set header_end [string first {$enddefinitions} $text]
    if {$header_end < 0} {
        error "$path: VCD has no \$enddefinitions"
    }
    set header [string range $text 0 $header_end]
    set unit [timescale_fs $header]

    set signals [dict create]
    foreach {- code name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end} $header] {
        dict set signals $code [field_of $name]
    }
    if {[dict size $signals] == 0} {
        error "$path: VCD declares no signals"
    }

    # $dumpvars comes before the first time stamp and holds the values at 0
    set events {}
    set time 0.0
    # identifier codes may hold braces and quotes, so split on white space only
    foreach token [regexp -all -inline {\S+} [string range $text [expr {$header_end + 15}] end]] {
        switch -regexp -matchvar match -- $token {
            {^#(\d+)$} {
                set time [expr {[lindex $match 1] * $unit / 1e6}]
            }
            {^\$} {}
            {^([01xXzZ])(.+)$} {
                lassign $match - value code
                if {![dict exists $signals $code]} {
                    error "$path: unknown signal code $code"
                }
                lassign [dict get $signals $code] field bit
                lappend events [list $time $field $bit [string tolower $value]]
            }
            default {
                error "$path: cannot read \"$token\""
            }
        }
    }
    return $events
}

# value of a field from the current bits, or an error if a bit is unknown
proc ctrl_vcd::field_value {bits field} {
    if {![dict exists $bits $field]} {
        error "VCD lacks field $field"
    }
    set value 0
    dict for {bit level} [dict get $bits $field] {
        if {$level ni {0 1}} {
            error "field $field has bit $bit at $level"
        }
        if {$bit < 0} {
            return $level
        }
        set value [expr {$value | ($level << $bit)}]
    }
    return $value
}

# Conversions and test results from the VCD files of one run, given as
# files or as a run folder holding ctrl_*.vcd.
# Returns a dict: conversions (a list of dicts time_ns hit code crs fine),
# and test (nwin kq f0q tvalid terr, as at the end of the run, and tvalid_ns).
proc ctrl_vcd::read {args} {
    if {[llength $args] == 0} {
        error "usage: ctrl_vcd::read file_or_folder ?file ...?"
    }
    set paths {}
    foreach path $args {
        if {[file isdirectory $path]} {
            set found [lsort [glob -nocomplain -directory $path ctrl_*.vcd]]
            if {[llength $found] == 0} {
                error "$path holds no ctrl_*.vcd"
            }
            lappend paths {*}$found
        } else {
            lappend paths $path
        }
    }
    set all {}
    foreach path $paths {
        lappend all {*}[events $path]
    }
    set all [lsort -real -index 0 $all]

    set bits [dict create]
    set conversions {}
    set tvalid_ns ""
    set previous_valid 0
    set previous_tvalid 0
    set count [llength $all]

    # Each test step sets its own dither, one step after another, so a dither
    # change closes the step before it; the sums held just before it give
    # that step's fine code.
    set snapshots {}
    set sums ""
    set previous_dither ""

    for {set i 0} {$i < $count} {} {
        set time [lindex $all $i 0]
        while {$i < $count && [lindex $all $i 0] == $time} {
            lassign [lindex $all $i] - field bit value
            dict set bits $field $bit $value
            incr i
        }
        if {[dict exists $bits valid -1]} {
            set valid [dict get $bits valid -1]
            if {$valid eq "1" && $previous_valid ne "1"} {
                lappend conversions [dict create time_ns $time \
                    hit [field_value $bits hit] code [field_value $bits code] \
                    crs [field_value $bits crs] fine [field_value $bits fine]]
            }
            set previous_valid $valid
        }
        if {[dict exists $bits tvalid -1]} {
            set tvalid [dict get $bits tvalid -1]
            if {$tvalid eq "1" && $previous_tvalid ne "1"} {
                set tvalid_ns $time
            }
            set previous_tvalid $tvalid
        }
        if {[dict exists $bits tm_dither] && [dict exists $bits kq]} {
            if {![catch {field_value $bits tm_dither} dither]} {
                if {$previous_dither ne "" && $dither != $previous_dither && $sums ne ""} {
                    lappend snapshots $sums
                }
                set previous_dither $dither
            }
            if {[catch {list [field_value $bits kq] [field_value $bits f0q]} sums]} {
                set sums ""
            }
        }
    }

    set result [dict create conversions $conversions]
    if {[dict exists $bits nwin]} {
        set kq_word [field_value $bits kq]
        set kq {}
        for {set k 0} {$k < 8} {incr k} {
            lappend kq [expr {($kq_word >> (8 * $k)) & 0xff}]
        }
        dict set result test [dict create nwin [field_value $bits nwin] kq $kq \
            f0q [field_value $bits f0q] tvalid [field_value $bits tvalid] \
            terr [field_value $bits terr] tvalid_ns $tvalid_ns \
            step_codes [step_codes $snapshots]]
    }
    return $result
}

# Fine codes of the 36 test steps (pairs 0 to 7, then the same-phase pair,
# four dither settings each) from the sums held at the end of every step.
# Empty when the record does not hold exactly 36 steps.
proc ctrl_vcd::step_codes {snapshots} {
    if {[llength $snapshots] != 36} {
        return {}
    }
    set codes {}
    set before [list 0 0]
    set step 0
    foreach after $snapshots {
        set pair [expr {$step / 4}]
        if {$pair < 8} {
            set shift [expr {8 * $pair}]
            set code [expr {(([lindex $after 0] >> $shift) & 0xff) - (([lindex $before 0] >> $shift) & 0xff)}]
        } else {
            set code [expr {[lindex $after 1] - [lindex $before 1]}]
        }
        lappend codes $code
        set before $after
        incr step
    }
    return $codes
}

# tclsh scripts/ctrl_vcd.tcl RUN_FOLDER, or the VCD files
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set run [ctrl_vcd::read {*}$argv]
    foreach conversion [dict get $run conversions] {
        dict with conversion {
            puts [format "conversion %.3f ns hit %d code %d crs %d fine %d" $time_ns $hit $code $crs $fine]
        }
    }
    if {[dict exists $run test]} {
        dict with run test {
            puts "nwin $nwin kq {$kq} f0q $f0q tvalid $tvalid terr $terr tvalid_ns $tvalid_ns"
        }
    }
}
