# The time-amplifier core, drawn for make core: Magic writes build/layout/tdc_ta_core.gds.
drc off
snap internal
load tdc_ta_core -silent

# box in um, snapped to the 5 nm grid
proc grid_box {x1 y1 x2 y2} {
    set grid {}
    foreach v [list $x1 $y1 $x2 $y2] {lappend grid [expr {round($v * 200.0)}]}
    box {*}$grid
}

proc rect {layer x1 y1 x2 y2} {
    grid_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    grid_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOSFET with nf fingers, diffusion lower-left at (x, y), gate contact below.
# Returns the centres of its source-drain strips and of its gate pad.
proc mos {kind x y w l nf} {
    set sd 0.29
    set pitch [expr {$l + $sd}]
    set length [expr {$nf * $l + ($nf + 1) * $sd}]
    switch $kind {
        n {set diff ndiff; set gate nmos; set contact ndc}
        nlvt {set diff ndiff; set gate nmoslvt; set contact ndc}
        p {set diff pdiff; set gate pmos; set contact pdc}
        plvt {set diff pdiff; set gate pmoslvt; set contact pdc}
    }
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * $pitch + $sd / 2.0}]
        lappend strips $cx
        rect $contact [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
        rect viali [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect metal1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $w}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $sd + $i * $pitch}]
        rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] [expr {$y + $w + 0.13}]
        rect $gate $gx $y [expr {$gx + $l}] [expr {$y + $w}]
    }
    set g0 [expr {$x + $sd}]
    set g1 [expr {$x + $length - $sd}]
    set gc [expr {($g0 + $g1) / 2.0}]
    rect poly $g0 [expr {$y - 0.6}] $g1 [expr {$y - 0.13}]
    rect poly [expr {$gc - 0.25}] [expr {$y - 0.7}] [expr {$gc + 0.25}] [expr {$y - 0.13}]
    rect polycont [expr {$gc - 0.085}] [expr {$y - 0.585}] [expr {$gc + 0.085}] [expr {$y - 0.415}]
    rect locali [expr {$gc - 0.165}] [expr {$y - 0.585}] [expr {$gc + 0.165}] [expr {$y - 0.415}]
    rect viali [expr {$gc - 0.085}] [expr {$y - 0.585}] [expr {$gc + 0.085}] [expr {$y - 0.415}]
    rect metal1 [expr {$gc - 0.16}] [expr {$y - 0.65}] [expr {$gc + 0.16}] [expr {$y - 0.35}]
    return [list $strips $gc]
}

# met1 to met2 at (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
}

# met2 to met3 at (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# met3 to met4 at (x, y)
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# tap strip from x1 to x2 at height y: n-type for a VDD body, p-type for VSS
proc tap_strip {body x1 x2 y} {
    if {$body eq "VDD"} {set diff nsubdiff; set contact nsubdiffcont} else {set diff psubdiff; set contact psubdiffcont}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

# the y of a row placed over row t, whose gate tracks number gates
proc above {t gates margin} {
    expr {[dict get $t top] + 1.3 + $gates * 0.8 + $margin}
}

# one finger of each leg in the given order, D a dummy with every terminal on VDD;
# % in the gate, source or drain stands for the leg's number
proc legs {order prefix kind w l nf gate source drain} {
    set devices {}
    set i 0
    foreach leg $order {
        if {$leg eq "D"} {
            lappend devices [list ${prefix}D$i $kind $w $l $nf VDD VDD VDD]
        } else {
            lappend devices [list $prefix$leg.$i $kind $w $l $nf [string map [list % $leg] $gate] \
                [string map [list % $leg] $source] [string map [list % $leg] $drain]]
        }
        incr i
    }
    return $devices
}

# widen the x extent of a net's track
proc span {name net x} {
    upvar $name extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] left right
        dict set extent $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

# A row of devices {name kind w l nf gate source drain} along x from x0, diffusion bottoms at y.
# Strips alternate source, drain, source. Source-drain nets get met2 tracks above the row,
# gate nets met2 tracks below it, in the orders given; a name with no device leaves a gap. Returns the tracks' y by net.
proc row {x0 y devices sd_nets gate_nets body {gap 0.6}} {
    set height 0
    foreach device $devices {
        lassign $device name kind w l nf
        if {$w > $height} {set height $w}
    }
    set track_pitch 0.8
    set tracks {}
    set k 0
    foreach net $sd_nets {
        dict set tracks $net [expr {$y + $height + 0.8 + $k * $track_pitch}]
        incr k
    }
    set k 0
    foreach net $gate_nets {
        dict set tracks g:$net [expr {$y - 1.3 - $k * $track_pitch}]
        incr k
    }
    set x $x0
    set extent {}
    foreach device $devices {
        lassign $device name kind w l nf gate source drain
        lassign [mos $kind $x $y $w $l $nf] strips gc
        set i 0
        set previous {}
        foreach cx $strips {
            set net [expr {$i % 2 == 0 ? $source : $drain}]
            set ty [dict get $tracks $net]
            rect metal1 [expr {$cx - 0.115}] [expr {$y + $w - 0.1}] [expr {$cx + 0.115}] [expr {$ty + 0.2}]
            via1 $cx $ty
            span extent $net $cx
            # a source and drain on one net (a shorted dummy) share one pad
            if {$previous ne "" && [lindex $previous 1] eq $net} {
                rect metal1 [lindex $previous 0] [expr {$ty - 0.2}] $cx [expr {$ty + 0.2}]
                rect metal2 [lindex $previous 0] [expr {$ty - 0.2}] $cx [expr {$ty + 0.2}]
            }
            set previous [list $cx $net]
            incr i
        }
        set ty [dict get $tracks g:$gate]
        rect metal1 [expr {$gc - 0.16}] [expr {$ty - 0.2}] [expr {$gc + 0.16}] [expr {$y - 0.4}]
        via1 $gc $ty
        span extent g:$gate $gc
        set length [expr {$nf * $l + ($nf + 1) * 0.29}]
        set x [expr {$x + $length + $gap}]
    }
    set x1 $x
    # each track runs only over its own devices; the body track also reaches the taps
    span extent $body [expr {$x0 - 1.14}]
    dict for {net ty} $tracks {
        if {![dict exists $extent $net]} {
            dict unset tracks $net
            continue
        }
        lassign [dict get $extent $net] left right
        rect metal2 [expr {$left - 0.16}] [expr {$ty - 0.15}] [expr {$right + 0.16}] [expr {$ty + 0.15}]
        dict set tracks span:$net [list $left $right]
    }
    # body tap strips under the gate tracks and over the source-drain tracks, so that no
    # diffusion is 15 um from a tap, joined to the body net's track at the left end
    set y_tap [expr {$y - 1.3 - [llength $gate_nets] * $track_pitch - 0.2}]
    set y_cap [expr {$y + $height + 0.8 + [llength $sd_nets] * $track_pitch + 0.2}]
    tap_strip $body [expr {$x0 - 1.4}] $x1 $y_tap
    tap_strip $body [expr {$x0 - 1.4}] $x1 $y_cap
    set tb [dict get $tracks $body]
    rect metal1 [expr {$x0 - 1.3}] [expr {$y_tap - 0.15}] [expr {$x0 - 0.98}] [expr {$y_cap + 0.15}]
    via1 [expr {$x0 - 1.14}] $tb
    dict set tracks x1 $x1
    dict set tracks top [expr {$y_cap + 0.5}]
    dict set tracks bottom [expr {$y_tap - 0.5}]
    return $tracks
}

# rows from the bottom: sources, cascodes, reset logic, NMOS switches, PMOS switches; the array sits on top
set x0 72.0
set order {D 1 2 3 1 2 3 3 2 1 3 2 1 D}

# source fingers of the three legs, interdigitated with a dummy at each end; each 28/2 um
# finger is drawn as two 14 um halves, so that no diffusion lies 15 um from a tap
set r [row $x0 8.0 [legs $order MS plvt 14 2 2 VBP VDD S%] {VDD S1 S2 S3} {VDD VBP} VDD]

# cascode fingers in the same order
set c [row $x0 [above $r 2 1.5] [legs $order MC plvt 4 0.35 1 VBPC S% X%] {VDD S1 S2 S3 X1 X2 X3} {VDD VBPC} VDD]

# reset phases: the PMOS and NMOS rows hold the gates in one order, so each net runs short
set prow {
    {MPF0 p 0.84 0.15 1 FRST VDD frstb}
    {MPF1 p 0.42 0.15 1 FRST VDD f1}
    {MPF2 p 0.42 0.5 1 f1 VDD f2}
    {MPF3 p 0.42 0.5 1 f2 VDD f3}
    {MPF4 p 0.84 0.15 1 f3 VDD f4}
    {MPF5 p 0.84 0.15 1 f4 VDD f5}
    {MPGa p 3.36 0.15 1 frstb VDD p_g}
    {MPGb p 3.36 0.15 1 f4 p_g GND_PHASE}
    {MPPa p 1.68 0.15 1 frstb VDD p_p}
    {MPPb p 1.68 0.15 1 f5 p_p PED_PHASE}
}
set logic_gates {FRST f1 f2 f3 f4 f5 frstb}
set y_logic [above $c [llength $logic_gates] 1.5]
set p [row $x0 $y_logic $prow {VDD frstb f1 f2 f3 f4 f5 p_g p_p GND_PHASE PED_PHASE} $logic_gates VDD]
set x_well [expr {max([dict get $r x1], [dict get $c x1], [dict get $p x1]) + 1.0}]
rect nwell 69.0 [expr {[dict get $r bottom] - 0.3}] $x_well [expr {[dict get $p top] + 0.5}]

set lrow {
    {MNF0 n 0.42 0.15 1 FRST VSS frstb}
    {MNF1 n 0.42 0.15 1 FRST VSS f1}
    {MNF2 n 0.42 0.5 1 f1 VSS f2}
    {MNF3 n 0.42 0.5 1 f2 VSS f3}
    {MNF4 n 0.42 0.15 1 f3 VSS f4}
    {MNF5 n 0.42 0.15 1 f4 VSS f5}
    {MNGa n 0.84 0.15 1 frstb VSS GND_PHASE}
    {MNGb n 0.84 0.15 1 f4 VSS GND_PHASE}
    {MNPa n 0.42 0.15 1 frstb VSS PED_PHASE}
    {MNPb n 0.42 0.15 1 f5 VSS PED_PHASE}
}
set y_l [above $p [llength $logic_gates] 2.5]
set l [row $x0 $y_l $lrow {VSS frstb f1 f2 f3 f4 f5 GND_PHASE PED_PHASE} $logic_gates VSS]

# pedestal and ground switches, dump enables, and the comparator-input dummies on C2
set nrow {
    {MG1 n 4 0.15 1 GND_PHASE VSS V1}
    {MP1 n 2 0.15 1 PED_PHASE VPED V1}
    {MG2 n 4 0.15 1 GND_PHASE VSS V1R}
    {MP2 n 2 0.15 1 PED_PHASE VPED V1R}
    {MG3a n 4 0.15 1 FRST VSS V2}
    {MQ3a n 2 0.15 1 VSS VSS V2}
    {MG3b n 4 0.15 1 FRST VSS V2}
    {MQ3b n 2 0.15 1 VSS VSS V2}
    {MG3c n 4 0.15 1 FRST VSS V2}
    {MQ3c n 2 0.15 1 VSS VSS V2}
    {MG3d n 4 0.15 1 FRST VSS V2}
    {MQ3d n 2 0.15 1 VSS VSS V2}
    {MNIa nlvt 1 0.15 1 V2 VDD VDD}
    {MNIb nlvt 1 0.15 1 V2 VDD VDD}
    {MA1 n 4 0.15 1 ARM VSS K1}
    {MA2 n 4 0.15 1 ARM VSS K2}
    {MA3 n 4 0.15 1 ARM VSS K3}
}
set n_gates {GND_PHASE PED_PHASE FRST VSS V2 ARM}
set y_n [above $l [llength $n_gates] 1.5]
set n [row $x0 $y_n $nrow {V1 space1 V1R space2 V2 space3 VPED VSS VDD K1 K2 K3} $n_gates VSS]

set srow {
    {MW1 plvt 4 0.35 3 UPB X1 V1}
    {MW2 plvt 4 0.35 3 DNB X2 V1R}
    {MW3 plvt 4 0.35 3 RUNB X3 V2}
    {MWDa plvt 4 0.35 3 VDD V2 V2}
    {MWDb plvt 4 0.35 3 VDD V2 V2}
    {MWDc plvt 4 0.35 3 VDD V2 V2}
    {MPIa plvt 4 0.35 1 V2 VSS VSS}
    {MPIb plvt 4 0.35 1 V2 VSS VSS}
    {MK1 plvt 4 0.35 3 UP X1 K1}
    {MK2 plvt 4 0.35 3 DN X2 K2}
    {MK3 plvt 4 0.35 3 RUN X3 K3}
}
set s_gates {VDD UPB UP DNB DN RUNB RUN V2}
set y_switch [above $n [llength $s_gates] 1.0]
set s [row $x0 $y_switch $srow {V1 space1 V1R space2 V2 space3 X1 X2 X3 K1 K2 K3 VDD VSS} $s_gates VDD]
set y_top [expr {[dict get $s top] + 1.0}]
rect nwell 69.0 [expr {[dict get $s bottom] - 0.3}] [expr {[dict get $s x1] + 1.0}] $y_top

# rows' right end
set rows [list $n $l $p $s $c $r]
set x_end 0
foreach t $rows { set x_end [expr {max($x_end, [dict get $t x1])}] }

# nets that leave a row: a met3 spine each, just right of the rows that use it, so that no
# track runs further than it must; the row's tracks are run out to it
set ports {VDD VSS FRST ARM VBP VBPC VPED UP UPB DN DNB RUN RUNB V1 V1R V2}
set spines {VSS VDD VPED FRST ARM DN UP UPB DNB VBP VBPC K1 K2 K3 RUNB RUN X1 X2 X3 S1 S2 S3 frstb f1 f2 f3 f4 f5 GND_PHASE PED_PHASE}
foreach t $rows {
    dict for {key ty} $t {
        if {![string match span:* $key]} continue
        set net [string map {span: {} g: {}} $key]
        if {$net ni $spines} continue
        set right [lindex $ty 1]
        if {![info exists base($net)] || $right > $base($net)} {set base($net) $right}
    }
}
proc by_base {a b} {
    global base
    expr {$base($a) < $base($b) ? -1 : ($base($a) > $base($b) ? 1 : [string compare $a $b])}
}
set x_last 0
foreach net [lsort -command by_base $spines] {
    set spine_x($net) [expr {max($base($net) + 1.5, $x_last + 0.8)}]
    set x_last $spine_x($net)
}
set x_end $x_last
set y_bottom [expr {[dict get $r bottom] - 1.0}]
set spine_low {}
set spine_high {}
foreach t $rows {
    dict for {key ty} $t {
        if {$key in {x1 top bottom} || [string match span:* $key]} continue
        set net [string map {g: {}} $key]
        if {![info exists spine_x($net)]} continue
        set right [lindex [dict get $t span:$key] 1]
        rect metal2 $right [expr {$ty - 0.15}] $spine_x($net) [expr {$ty + 0.15}]
        via2 $spine_x($net) $ty
        if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} {dict set spine_low $net $ty}
        if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} {dict set spine_high $net $ty}
    }
}
foreach net $spines {
    set x $spine_x($net)
    set low [expr {[dict get $spine_low $net] - 0.6}]
    rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {[dict get $spine_high $net] + 0.2}]
    if {$net in $ports} {
        pin $net metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.5}]
    }
}

# capacitor nets: met3 verticals left of the rows, up to the array's buses
set v_x(V1) 65.0
set v_x(V1R) 55.0
set v_x(V2) 45.0
foreach t $rows {
    dict for {key ty} $t {
        if {[string match span:* $key]} continue
        set net [string map {g: {}} $key]
        if {$net ni {V1 V1R V2}} continue
        if {![info exists v_low($net)] || $ty < $v_low($net)} {set v_low($net) $ty}
        set left [lindex [dict get $t span:$key] 0]
        rect metal2 $v_x($net) [expr {$ty - 0.15}] $left [expr {$ty + 0.15}]
        via2 $v_x($net) $ty
    }
}

# capacitor array above the rows: one active row between dummy rows, bottom plates on one VSS sheet
set ya [expr {$y_top + 16.0}]
set pitch_x 10.0
set pitch_y 10.7
set plan {
    {D D D D D D D D D D D D D D}
    {D 2 2 2 2 R 1 1 R 2 2 2 2 D}
    {D D D D D D D D D D D D D D}
}
set columns 14
set unit 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $plan $row $column]
        set x [expr {$column * $pitch_x}]
        set y [expr {$ya + $row * $pitch_y}]
        grid_box $x $y $x $y
        incr unit
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap$unit w 6.9 l 6.9 nx 1 ny 1
        if {$column < $columns - 1} {
            rect metal3 [expr {$x + 8.76}] $y [expr {$x + $pitch_x}] [expr {$y + 7.3}]
        }
        if {$kind eq "D"} {
            rect metal4 [expr {$x + 6.8}] [expr {$y + 3.0}] [expr {$x + 8.3}] [expr {$y + 4.3}]
        } else {
            lappend units($kind) $column
        }
    }
    if {$row < 2} {
        rect metal3 0 [expr {$ya + $row * $pitch_y + 7.3}] [expr {($columns - 1) * $pitch_x + 8.76}] [expr {$ya + ($row + 1) * $pitch_y}]
    }
}

# each active plate leaves by its left column gap, past the lower dummy row, to its bus
set bus_y(1) [expr {$ya - 6.0}]
set bus_y(R) [expr {$ya - 10.0}]
set bus_y(2) [expr {$ya - 14.0}]
set bus_net(1) V1
set bus_net(R) V1R
set bus_net(2) V2
foreach kind {1 R 2} {
    foreach column $units($kind) {
        set x [expr {$column * $pitch_x}]
        set top [expr {$ya + $pitch_y + 1.5}]
        rect metal4 [expr {$x - 0.7}] $top [expr {$x + 1.0}] [expr {$top + 0.6}]
        rect metal4 [expr {$x - 0.7}] [expr {$bus_y($kind) - 0.5}] [expr {$x - 0.2}] [expr {$top + 0.6}]
    }
    set left [expr {[lindex $units($kind) 0] * $pitch_x - 0.7}]
    set right [expr {[lindex $units($kind) end] * $pitch_x - 0.2}]
    rect metal4 $left [expr {$bus_y($kind) - 0.5}] $right [expr {$bus_y($kind) + 0.5}]
    set net $bus_net($kind)
    rect metal3 [expr {$v_x($net) - 0.25}] [expr {$v_low($net) - 0.25}] [expr {$v_x($net) + 0.25}] [expr {$bus_y($kind) + 0.25}]
    via3 $v_x($net) $bus_y($kind)
    pin $net metal3 [expr {$v_x($net) - 0.25}] [expr {$v_low($net) - 0.25}] [expr {$v_x($net) + 0.25}] [expr {$v_low($net) + 0.25}]
}

# trim capacitors on C1 and C1R under the array, bottom plates on the sheet
foreach {name net x} {trim1 V1 62.0 trim2 V1R 52.0} {
    set y [expr {$ya - 4.0}]
    grid_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2 nx 1 ny 1
    rect metal3 $x [expr {$y + 2.0}] [expr {$x + 3.86}] $ya
    set kind [expr {$net eq "V1" ? 1 : "R"}]
    rect metal4 [expr {$x + 1.15}] [expr {$bus_y($kind) - 0.5}] [expr {$x + 1.65}] [expr {$y + 1.5}]
}

# MIM to VDD right of the spines: VBP and VBPC decoupling, then the C2 leg's inner-node load
set x_dec [expr {$x_end + 4.0}]
foreach {name net y side} {decouple_vbp VBP 8.0 22 decouple_vbpc VBPC 34.0 22 inner_x3 X3 62.0 5.6 inner_s3 S3 72.0 8.7} {
    grid_box $x_dec $y $x_dec $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1
    # top plate to its spine at mid-height
    set ym [expr {$y + $side / 2.0}]
    rect metal4 [expr {$spine_x($net) - 0.25}] [expr {$ym - 0.5}] [expr {$x_dec + 2.0}] [expr {$ym + 0.5}]
    via3 $spine_x($net) $ym
    rect metal3 [expr {$spine_x($net) - 0.15}] [expr {[dict get $spine_low $net] - 0.6}] [expr {$spine_x($net) + 0.15}] [expr {max($ym + 0.25, [dict get $spine_high $net] + 0.2)}]
    # bottom plate strip over the top to the VDD spine
    set xs [expr {$x_dec + $side + 1.3}]
    set yt [expr {$y + $side + 1.5}]
    rect metal4 [expr {$xs - 0.25}] $ym [expr {$xs + 0.25}] [expr {$yt + 0.5}]
    rect metal4 [expr {$spine_x(VDD) - 0.25}] [expr {$yt - 0.5}] [expr {$xs + 0.25}] [expr {$yt + 0.5}]
    via3 $spine_x(VDD) $yt
    rect metal3 [expr {$spine_x(VDD) - 0.15}] [expr {[dict get $spine_low VDD] - 0.6}] [expr {$spine_x(VDD) + 0.15}] [expr {$yt + 0.25}]
}

# the VSS spine reaches the bottom-plate sheet
rect metal3 [expr {$spine_x(VSS) - 0.15}] [expr {[dict get $spine_low VSS] - 0.6}] [expr {$spine_x(VSS) + 0.15}] [expr {$ya + 3.0}]
set x_sheet [expr {($columns - 1) * $pitch_x + 8.0}]
if {$spine_x(VSS) > $x_sheet} {
    rect metal3 $x_sheet [expr {$ya + 1.0}] [expr {$spine_x(VSS) + 0.15}] [expr {$ya + 3.0}]
}

file mkdir build/layout
gds write build/layout/tdc_ta_core.gds
quit -noprompt
