# Run from the checkout's top by make layout, in Magic with the sky130A rc file.

set netlist build/netlist/sc_array.spice
set gds build/layout/sc_array.gds

# GRID
# Clock lines sit 1.5 um apart: at 0.9 um each line took about 10 fF from its complement, which
# switches the other way, and twice that in effect.
# The channel beside each unit column holds up to 13 tracks; unrelated metal3 stays 1.34 um
# from every MIM (capm.11). The unit's side comes from the schematic.
set column_channel 13.75
set row_gap 1.5
set active_columns 6
set active_rows 12
set track_pitch 0.8
set bottom_stub 3.0
set top_stub 7.0
set bus_top -3.0
set bus_pitch 1.4
set switch_top -28.0
set switch_pitch 8.0
set clock_top -85.0
set clock_pitch 1.5

# SCHEMATIC
# Counts, plate nets, switch sizes and switch nets come from the schematic netlist, so the
# drawing follows it.
set units {}
set sides {}
set switches {}
set cell ""
set stream [open $netlist]
foreach line [split [read $stream] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        .subckt { set cell [lindex $words 1] }
        .ends   { set cell "" }
        XC* {
            if {$cell eq "sc_array" && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
                lappend units [lrange $words 1 2]
                if {![regexp {W=([0-9.]+)} $line -> width] || ![regexp {L=([0-9.]+)} $line -> length]} {
                    error "sc_array: [lindex $words 0] has no W and L"
                }
                lappend sides $width $length
            }
        }
        XS* {
            if {$cell eq "sc_array"} { lappend switches [lrange $words 1 7] }
        }
        XM* {
            if {[regexp {W=([0-9.]+)} $line -> width]} {
                dict set widths $cell [string index [lindex $words 0] end] $width
            }
        }
    }
}
close $stream
if {[llength $units] > $active_columns * $active_rows || [llength $switches] == 0} {
    error "sc_array: [llength $units] units and [llength $switches] switches do not fit the grid"
}
if {[llength [lsort -unique $sides]] != 1} {
    error "sc_array: the units are not all one square size: [lsort -unique $sides]"
}
set unit_side [lindex $sides 0]
set plate_side [expr {$unit_side + 0.4}]
set column_pitch [expr {$plate_side + $column_channel}]
set row_pitch [expr {$plate_side + $row_gap}]
set track_start [expr {$plate_side + 1.75}]

# DRAWING
# The shared procedures of layout/draw.tcl: grid, rectangles, via stacks and ports.
source layout/draw.tcl

drc off
load sc_array
box 0 0 0 0

# PLACEMENT
# Every capacitor's units sit in pairs mirrored through the array's centre, the small ones
# nearest it and CA and CB interleaved outwards; leftover sites and the ring are dummies on SG.
# An odd count leaves one unit without a partner, placed after every pair.
set pairs {}
for {set row 0} {$row < $active_rows / 2} {incr row} {
    for {set column 0} {$column < $active_columns} {incr column} {
        set dx [expr {($column - ($active_columns - 1) / 2.0) * $column_pitch}]
        set dy [expr {($row - ($active_rows - 1) / 2.0) * $row_pitch}]
        lappend pairs [list [expr {hypot($dx, $dy)}] $column $row]
    }
}
set pairs [lsort -real -index 0 $pairs]

set by_net {}
foreach unit $units { dict lappend by_net $unit $unit }
set order {}
set small {}
set large {}
foreach {net members} $by_net {
    if {[llength $members] <= 8} {
        lappend small $net
    } else {
        lappend large [list [llength $members] $net]
    }
}
foreach round {0 1 2 3} {
    foreach net $small {
        if {[llength [dict get $by_net $net]] / 2 > $round} { lappend order $net }
    }
}
# Larger capacitors share out the remaining pairs in proportion to their counts.
set large [lsort -integer -index 0 $large]
set remaining 0
foreach entry $large { incr remaining [expr {[lindex $entry 0] / 2}] }
set given [lrepeat [llength $large] 0]
for {set index 0} {$index < $remaining} {incr index} {
    set best -1
    set best_lag -1e9
    for {set which 0} {$which < [llength $large]} {incr which} {
        set pairs_of [expr {[lindex $large $which 0] / 2}]
        set lag [expr {($index + 1) * double($pairs_of) / $remaining - [lindex $given $which]}]
        if {$lag > $best_lag} { set best_lag $lag; set best $which }
    }
    lset given $best [expr {[lindex $given $best] + 1}]
    lappend order [lindex $large $best 1]
}
foreach entry $large share $given {
    if {$share != [lindex $entry 0] / 2} { error "sc_array: [lindex $entry 1] got $share pairs" }
}
set singles {}
foreach {net members} $by_net {
    if {[llength $members] % 2} { lappend singles $net }
}
if {[llength $order] + [llength $singles] > [llength $pairs]} {
    error "sc_array: [llength $units] units do not fit the grid"
}

set sites {}
for {set column 0} {$column < $active_columns + 2} {incr column} {
    for {set row 0} {$row < $active_rows + 2} {incr row} {
        dict set sites $column,$row {SG SG}
    }
}
foreach pair $pairs net $order {
    if {$net eq ""} { break }
    lassign $pair distance column row
    dict set sites [expr {$column + 1}],[expr {$row + 1}] $net
    dict set sites [expr {$active_columns - $column}],[expr {$active_rows - $row}] $net
}
foreach pair [lrange $pairs [llength $order] end] net $singles {
    if {$net eq ""} { break }
    lassign $pair distance column row
    dict set sites [expr {$column + 1}],[expr {$row + 1}] $net
}

# BUS ORDER
# Every top plate sits at about 0.6 V whatever the phase, so top-plate tracks may run beside
# each other. An SG track stands between them and the driven tracks, in the bus and in every
# channel, because coupling from a driven net onto a top plate adds to that capacitor.
set quiet {VB VG1 VG2}
set driven {V1 V2 VIN}
foreach unit $units {
    lassign $unit top bottom
    if {$top ni $quiet} { lappend quiet $top }
    if {$bottom ni $driven} { lappend driven $bottom }
}
set bus_nets [concat $quiet SG $driven]
set bus_y {}
foreach net $bus_nets { dict set bus_y $net [expr {$bus_top - [llength [dict keys $bus_y]] * $bus_pitch}] }
set bus_bottom [expr {$bus_top - ([llength $bus_nets] - 1) * $bus_pitch}]
set array_right [expr {($active_columns + 2) * $column_pitch}]
set left -8.0

# UNITS
# Bottom plate (metal3) and top plate (metal4 on the MIM contact) each leave by a stub into
# the channel on the column's right.
for {set column 0} {$column < $active_columns + 2} {incr column} {
    set x [expr {$column * $column_pitch}]
    set nets {}
    for {set row 0} {$row < $active_rows + 2} {incr row} {
        foreach net [dict get $sites $column,$row] { if {$net ni $nets} { lappend nets $net } }
    }
    set nets [lsort -command {apply {{a b} {
        expr {[lsearch $::bus_nets $a] - [lsearch $::bus_nets $b]}
    }}} $nets]
    set highest {}
    for {set row 0} {$row < $active_rows + 2} {incr row} {
        set y [expr {$row * $row_pitch}]
        lassign [dict get $sites $column,$row] top bottom
        draw_rect m3 $x $y [expr {$x + $plate_side}] [expr {$y + $plate_side}]
        draw_rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $unit_side}] [expr {$y + 0.2 + $unit_side}]
        draw_rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $unit_side}] [expr {$y + $unit_side}]
        draw_rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $unit_side + 0.005}] [expr {$y + $unit_side + 0.005}]
        foreach {net stub level layer} [list $bottom $bottom_stub 3 m3 $top $top_stub 4 m4] {
            set track [expr {$x + $track_start + [lsearch $nets $net] * $track_pitch}]
            set ys [expr {$y + $stub}]
            draw_rect $layer [expr {$x + $plate_side - 0.5}] [expr {$ys - 0.3}] [expr {$track + 0.3}] [expr {$ys + 0.3}]
            via_stack $track $ys 2 $level
            if {![dict exists $highest $net] || [dict get $highest $net] < $ys} { dict set highest $net $ys }
        }
    }
    # channel tracks down to the bus
    foreach net $nets {
        set track [expr {$x + $track_start + [lsearch $nets $net] * $track_pitch}]
        draw_rect m2 [expr {$track - 0.2}] [dict get $bus_y $net] [expr {$track + 0.2}] [dict get $highest $net]
        via_stack $track [dict get $bus_y $net] 2 3
    }
}

# BUS
foreach net $bus_nets {
    set y [dict get $bus_y $net]
    draw_rect m3 $left [expr {$y - 0.3}] $array_right [expr {$y + 0.3}]
    if {$net in {VIN SG VB V1 VG1 V2 VG2}} {
        port_label $net m3 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
    }
}

# SWITCH ROW
# Each switch is an nfet_01v8_lvt in the substrate and a pfet_01v8 in its own n-well on VDD,
# tops aligned. The left strip of each device is its plate side, joined in the shared pad
# between them; the node side leaves on the outer strips and joins over them in metal3.
# Gates drop in metal2 to the clock lines below the rails, away from the top plates.
set clock_nets {}
foreach switch $switches {
    foreach net [lrange $switch 2 3] { if {$net ni $clock_nets} { lappend clock_nets $net } }
}
set rail_vdd [expr {$clock_top + 5.0}]
set rail_vss [expr {$clock_top + 3.0}]
set stub_y [expr {$switch_top - 0.5}]
set x [expr {$switch_pitch / 2.0}]
set count 0
foreach switch $switches {
    lassign $switch node plate on on_b nbody pbody cell
    set nfet_x $x
    set pfet_x [expr {$x + 3.1}]
    foreach {kind device_x half gate_net body_net rail tap_side} [list \
            nfet_01v8_lvt $nfet_x 0.785 $on $nbody $rail_vss -1 \
            pfet_01v8 $pfet_x 0.83 $on_b $pbody $rail_vdd 1] {
        set width [dict get $widths $cell [expr {$kind eq "pfet_01v8" ? 2 : 1}]]
        set bottom [expr {$switch_top - $width}]
        box [on_grid [expr {$device_x - 0.79}]]um [on_grid [expr {$bottom - $half}]]um \
            [on_grid [expr {$device_x - 0.79}]]um [on_grid [expr {$bottom - $half}]]um
        magic::gencell sky130::sky130_fd_pr__$kind [string index $kind 0]fet[incr count] \
            w $width l 0.15 nf 1 guard 1 topc 0

        # gate down to its clock line
        set pad [expr {$bottom - 1.6}]
        set line [expr {$clock_top - [lsearch $clock_nets $gate_net] * $clock_pitch}]
        draw_rect m1 [expr {$device_x - 0.15}] $pad [expr {$device_x + 0.15}] [expr {$bottom - 0.2}]
        via_stack $device_x $pad 1 2
        draw_rect m2 [expr {$device_x - 0.2}] $line [expr {$device_x + 0.2}] $pad
        via_stack $device_x $line 1 2

        # guard ring to its rail
        set tap_x [expr {$device_x + $tap_side * 0.79}]
        set ring_y [expr {$bottom - $half}]
        draw_square mcon $tap_x $ring_y 0.085
        draw_rect m1 [expr {$tap_x - 0.2}] $rail [expr {$tap_x + 0.2}] [expr {$ring_y + 0.2}]
        via_stack $tap_x $rail 1 3
    }

    # shared plate pad, node pads joined in metal3
    draw_rect m1 [expr {$nfet_x + 0.105}] [expr {$stub_y - 0.15}] [expr {$pfet_x - 0.105}] [expr {$stub_y + 0.15}]
    via_stack [expr {$nfet_x + 1.55}] $stub_y 1 2
    draw_rect m1 [expr {$nfet_x - 1.85}] [expr {$stub_y - 0.15}] [expr {$nfet_x - 0.105}] [expr {$stub_y + 0.15}]
    draw_rect m1 [expr {$pfet_x + 0.105}] [expr {$stub_y - 0.15}] [expr {$pfet_x + 1.85}] [expr {$stub_y + 0.15}]
    via_stack [expr {$nfet_x - 1.55}] $stub_y 1 4
    via_stack [expr {$pfet_x + 1.55}] $stub_y 1 3
    draw_rect m3 [expr {$nfet_x - 1.55}] [expr {$stub_y - 0.3}] [expr {$pfet_x + 1.55}] [expr {$stub_y + 0.3}]

    # both sides up to the bus in metal4
    set plate_x [expr {$nfet_x + 1.55}]
    set riser [expr {$stub_y + 1.5}]
    draw_rect m2 [expr {$plate_x - 0.2}] $stub_y [expr {$plate_x + 0.2}] $riser
    via_stack $plate_x $riser 2 4
    foreach {net riser_x from} [list $plate $plate_x $riser $node [expr {$nfet_x - 1.55}] $stub_y] {
        set y [dict get $bus_y $net]
        draw_rect m4 [expr {$riser_x - 0.2}] $from [expr {$riser_x + 0.2}] $y
        via_stack $riser_x $y 3 4
    }
    set x [expr {$x + $switch_pitch}]
}
set row_right $x

# RAILS AND CLOCK LINES
port_label VDD m3 $left [expr {$rail_vdd - 0.5}] $row_right [expr {$rail_vdd + 0.5}]
port_label VSS m3 $left [expr {$rail_vss - 0.5}] $row_right [expr {$rail_vss + 0.5}]
foreach net $clock_nets {
    set y [expr {$clock_top - [lsearch $clock_nets $net] * $clock_pitch}]
    draw_rect m1 $left [expr {$y - 0.2}] $row_right [expr {$y + 0.2}]
    port_label $net m1 $left [expr {$y - 0.2}] [expr {$left + 1.0}] [expr {$y + 0.2}]
}

file mkdir [file dirname $gds]
gds write $gds
puts "sc_array: [llength $units] units, [llength $switches] switches, [llength $clock_nets] clock lines"
quit -noprompt
