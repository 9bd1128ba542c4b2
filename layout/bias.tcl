# Run from the checkout's top by make layout, in Magic with the sky130A rc file.
# The bias of cells/bias.sch: the kit's generators draw the diode transistor and the resistor,
# this script places them, draws the tap rings and straps, and wires them by hand.

set netlist build/netlist/bias.spice
set gds build/layout/bias.gds

# SCHEMATIC
set cell ""
set stream [open $netlist]
foreach line [split [read $stream] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        .subckt { set cell [lindex $words 1] }
        X* {
            if {$cell ne "bias"} { continue }
            set name [string range [lindex $words 0] 1 end]
            foreach key {W L nf} {
                if {[regexp "\\m$key=(\[0-9.\]+)" $line -> value]} { dict set sizes $name $key $value }
            }
        }
    }
}
close $stream
proc size {device key} { return [dict get $::sizes $device $key] }
proc finger {device} { return [expr {[size $device W] / [size $device nf]}] }

# DRAWING
proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc draw_rect {layer x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc draw_square {layer x y half} { draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# A via stack between two metals at one point, each metal padded to 0.6 um.
proc via_stack {x y from to} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set level [expr {$from - 1}]} {$level < $to} {incr level} {
        draw_square [lindex $metals $level] $x $y 0.3
        if {$level < $to - 1} { draw_square [lindex $vias $level] $x $y 0.2 }
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    draw_rect $layer $x0 $y0 $x1 $y1
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make
}

# One transistor from the kit's generator (w is one finger's width), its left edge at x and its
# centre at height y.
# Diffusion columns alternate drain (even) and source (odd) from the left; every finger has
# a gate contact at the top or the bottom or both, 0.205 um beyond the diffusion.
proc mos {name kind w l nf x y} {
    box [on_grid $x]um 0 [on_grid $x]um 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    set height [expr {($ury - $lly) / 200.0}]
    move to [on_grid $x]um [on_grid [expr {$y - $height / 2.0}]]um
    select clear
    set pitch [expr {max($l, 0.19) + 0.29}]
    set centre [expr {$x + ($urx - $llx) / 400.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$centre + ($k - $nf / 2.0) * $pitch}] }
    return [dict create columns $columns y $y half [expr {$w / 2.0}] right [expr {$x + ($urx - $llx) / 200.0}]]
}

# A row of transistors left to right with a gap between their boxes.
proc mos_row {items x y gap} {
    set row {}
    foreach item $items {
        lassign $item name kind w l nf
        set device [mos $name $kind $w $l $nf $x $y]
        dict set row $name $device
        set x [expr {[dict get $device right] + $gap}]
    }
    return $row
}

proc columns {device parity} {
    set picked {}
    set index 0
    foreach x [dict get $device columns] {
        if {$index % 2 == $parity} { lappend picked $x }
        incr index
    }
    return $picked
}
proc drains {device} { return [columns $device 0] }
proc sources {device} { return [columns $device 1] }
proc first_column {device} { return [lindex [dict get $device columns] 0] }
proc last_column {device} { return [lindex [dict get $device columns] end] }

# A diffusion column onto a metal2 bar at height y.
proc column_via {x y} {
    draw_rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    draw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc bar {x0 x1 y} { draw_rect m2 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.2}] }

# The gate contacts of a device on one side (1 top, -1 bottom) joined in metal1 from x0 to x1,
# widened outwards to 0.6 um for vias; returns the strap's centre height.
proc gate_strap {device side x0 x1} {
    set half [dict get $device half]
    set y [dict get $device y]
    set inner [expr {$y + $side * ($half + 0.205)}]
    set outer [expr {$y + $side * ($half + 0.805)}]
    draw_rect m1 $x0 $inner $x1 $outer
    return [expr {($inner + $outer) / 2.0}]
}

# A tap ring of the kit's guard-ring drawing (li and metal1 on contacts) centred on a box; the
# metal1 stops short of the corners, where the sides' contacts would crowd.
proc tap_ring {type x0 y0 x1 y1} {
    if {$type eq "n"} {
        set kinds {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set kinds {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set parameters [dict merge $sky130::ruleset $kinds {viagb 90 viagt 90 viagl 90 viagr 90 full_metal 1}]
    box [on_grid [expr {($x0 + $x1) / 2.0}]]um [on_grid [expr {($y0 + $y1) / 2.0}]]um \
        [on_grid [expr {($x0 + $x1) / 2.0}]]um [on_grid [expr {($y0 + $y1) / 2.0}]]um
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $parameters
    # The kit's ring sets its box as the cell's fixed bounding box, which the GDS would carry
    # as a boundary shape and LVS would take for the cell's area; it is taken off again.
    property FIXED_BBOX {}
}

drc off
load bias
box 0 0 0 0
set left -6.0

# MB
# The diode device is the unit that the op-amp's MT and M5 copy (8 um fingers, L = 1 um), so
# its fingers sit between two-finger dummies tied to VDD, as theirs do, in its own n-well on
# VDD. Bars top down: VBP (drains, and the gates from above), VDD (sources, dummies; the
# dummies' gates come up from below).
set row_y 20.0
set row [mos_row [list [list DP1 pfet_01v8 [finger MB] [size MB L] 2] [list MB pfet_01v8 [finger MB] [size MB L] [size MB nf]] \
    [list DP2 pfet_01v8 [finger MB] [size MB L] 2]] 0.0 $row_y 0.8]
set vbp_y [expr {$row_y + 2.0}]
set vdd_y [expr {$row_y - 2.0}]
foreach name {DP1 DP2} {
    set device [dict get $row $name]
    foreach x [dict get $device columns] { column_via $x $vdd_y }
    set gate_y [gate_strap $device -1 [first_column $device] [last_column $device]]
    set x [expr {([first_column $device] + [last_column $device]) / 2.0}]
    via_stack $x $gate_y 1 2
    draw_rect m2 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] $vdd_y
}
set device [dict get $row MB]
foreach x [sources $device] { column_via $x $vdd_y }
foreach x [drains $device] { column_via $x $vbp_y }
set gate_y [gate_strap $device 1 [first_column $device] [last_column $device]]
set x [expr {([first_column $device] + [last_column $device]) / 2.0}]
via_stack $x $gate_y 1 2
draw_rect m2 [expr {$x - 0.2}] $vbp_y [expr {$x + 0.2}] $gate_y
set row_right [dict get [dict get $row DP2] right]
set ring_top [expr {$row_y + [finger MB] / 2.0 + 2.5}]
set ring_bottom [expr {$row_y - [finger MB] / 2.0 - 2.5}]
tap_ring n -1.5 $ring_bottom [expr {$row_right + 1.5}] $ring_top
draw_rect nwell -2.1 [expr {$ring_bottom - 0.6}] [expr {$row_right + 2.1}] [expr {$ring_top + 0.6}]
bar -4.0 [last_column [dict get $row DP2]] $vdd_y
via_stack -1.5 $vdd_y 1 2
via_stack -4.0 $vdd_y 2 3
set vdd_rail [expr {$ring_top + 3.0}]
draw_rect m3 -4.3 $vdd_y -3.7 $vdd_rail
set vbp_x [expr {$row_right + 4.0}]
bar [first_column $device] $vbp_x $vbp_y
via_stack $vbp_x $vbp_y 2 3

# RI
# The reference resistor is the middle of three equal stripes; the outer two are dummies
# with both heads on VSS, in a tap ring that is the cell's only substrate tap.
set ri_x [expr {$vbp_x + 7.0}]
set ri_y $row_y
box [on_grid [expr {$ri_x - 5.0}]]um 0 [on_grid [expr {$ri_x - 5.0}]]um 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 RI w [size RI W] l [size RI L] nx 3 guard 0
select cell RI
lassign [box values] llx lly urx ury
set ri_width [expr {($urx - $llx) / 200.0}]
set ri_half [expr {($ury - $lly) / 400.0}]
move to [on_grid [expr {$ri_x - $ri_width / 2.0}]]um [on_grid [expr {$ri_y - $ri_half}]]um
select clear
set head [expr {$ri_half - 1.08}]
set stripe [expr {$ri_width / 2.0 - 0.705}]
set ring_half [expr {$stripe + 3.0}]
foreach side {-1 1} {
    foreach end {-1 1} {
        draw_rect m1 [expr {$ri_x + $side * $stripe}] [expr {$ri_y + $end * $head - 0.2}] \
            [expr {$ri_x + $side * $ring_half}] [expr {$ri_y + $end * $head + 0.2}]
    }
}
set ri_bottom [expr {$ri_y - $ri_half - 2.5}]
tap_ring p [expr {$ri_x - $ring_half}] $ri_bottom [expr {$ri_x + $ring_half}] [expr {$ri_y + $ri_half + 2.5}]
set vss_rail [expr {$ring_bottom - 3.0}]
draw_rect m1 [expr {$ri_x - 0.3}] $vss_rail [expr {$ri_x + 0.3}] [expr {$ri_bottom + 0.15}]
via_stack $ri_x $vss_rail 1 3
# VBP at the top head, IREF from the bottom head out to the right
via_stack $ri_x [expr {$ri_y + $head}] 1 3
draw_rect m3 [expr {$vbp_x - 0.3}] [expr {$ri_y + $head - 0.3}] [expr {$ri_x + 0.3}] [expr {$ri_y + $head + 0.3}]
draw_rect m3 [expr {$vbp_x - 0.3}] $vbp_y [expr {$vbp_x + 0.3}] [expr {$ri_y + $head + 0.3}]
via_stack $ri_x [expr {$ri_y - $head}] 1 3
set right [expr {$ri_x + $ring_half + 3.0}]
port_label IREF m3 [expr {$ri_x - 0.3}] [expr {$ri_y - $head - 0.3}] $right [expr {$ri_y - $head + 0.3}]
port_label VBP m3 [expr {$vbp_x - 0.3}] [expr {$vbp_y - 0.3}] [expr {$vbp_x + 0.3}] [expr {$vbp_y + 0.3}]
port_label VDD m3 $left [expr {$vdd_rail - 0.5}] $right [expr {$vdd_rail + 0.5}]
port_label VSS m3 $left [expr {$vss_rail - 0.5}] $right [expr {$vss_rail + 0.5}]

file mkdir [file dirname $gds]
drc on
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "bias: Magic DRC [expr {[llength $errors] / 2}] rule groups"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] ([lindex $boxes 0])" }
gds write $gds
puts "bias: written $gds"
quit -noprompt
