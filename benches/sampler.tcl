# STOP sampler against the residue block's phase delay: every decision near a
# tick must be complete before the delayed tick reaches its gate.
set root [pwd]
set dir $::env(SIGNOFF_DIR)

proc run_deck {name} {
    global root dir
    set handle [open [file join $root benches $name.sp]]
    set lines [split [string map [list {$ROOT} $root] [read $handle]] \n]
    close $handle
    set deck [linsert $lines 1 \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""]
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set handle [open [file join $dir $name.log]]
    set text [read $handle]
    close $handle
    # a Q and QB that never reach 90% leave the search for that slot empty, and the slot
    # counts the whole evaluation
    foreach line [regexp -all -inline -line {^(?:Error|ERROR).*$} $text] {
        if {![regexp {^Error: measure\s+tfull\s+when\(WHEN\) : out of interval} $line]} {
            error "ngspice reported in $name: $line"
        }
    }
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$name: $key is \"$value\""
        }
        dict set values $key $value
    }
    return $values
}

set delay [dict get [run_deck phase_delay] phase_delay_ps]
set sampler [run_deck sampler]
foreach key {sampler_settle_ps sampler_settle_clock_ps sampler_worst_offset_ps} {
    if {![dict exists $sampler $key]} {
        error "the sampler run printed no $key"
    }
    puts [format "%s = %.1f" $key [dict get $sampler $key]]
}
puts [format "phase_delay_ps = %.1f" $delay]

# slots 2 ps apart whose decision ends after the delayed tick
set handle [open [file join $dir sampler.log]]
set text [read $handle]
close $handle
if {![regexp -line {^"?settles ([-0-9.e+ ]+)"?$} $text - settles] || [llength $settles] != 201} {
    error "the sampler run printed no line of 201 settling times"
}
set late 0
foreach settle $settles {
    incr late [expr {$settle > $delay}]
}
puts "sampler_late_slots = $late"
puts [format "sampler_margin_ps = %.1f" [expr {$delay - [dict get $sampler sampler_settle_ps]}]]
