# Procedures shared by the layout scripts (layout/sc_array.tcl, ota.tcl, bias.tcl, testmux.tcl,
# clkgen.tcl and modectl.tcl),
# which source this file from the checkout's top (make layout runs Magic there).

# SCHEMATIC
# The W, L and nf of each device X<name> of one cell in a netlist, as a dictionary by <name>.
proc read_sizes {netlist cell} {
    set sizes {}
    set current ""
    set stream [open $netlist]
    foreach line [split [read $stream] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { set current [lindex $words 1] }
            X* {
                if {$current ne $cell} { continue }
                set name [string range [lindex $words 0] 1 end]
                foreach key {W L nf} {
                    if {[regexp "\\m$key=(\[0-9.\]+)" $line -> value]} { dict set sizes $name $key $value }
                }
            }
        }
    }
    close $stream
    return $sizes
}
# The subcircuit instances x<n> of one cell in a netlist, continuation lines joined, as a
# dictionary by instance name of the words after the name: its nets, then its subcircuit.
proc read_instances {netlist cell} {
    set stream [open $netlist]
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream
    set instances {}
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { set current [lindex $words 1] }
            .ends   { set current "" }
            x* { if {$current eq $cell} { dict set instances [lindex $words 0] [lrange $words 1 end] } }
        }
    }
    return $instances
}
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

# A res_high_po device of three equal stripes centred on (x, y): the middle stripe is the
# device and the outer two are dummies, so its edges see the same neighbours on both sides.
# The dummies' heads are strapped in metal1 to a p tap ring around all three, which ties them to
# VSS. Returns the device's half height, its heads' offset from y and the ring's half width.
proc striped_resistor {name x y} {
    box [on_grid [expr {$x - 5.0}]]um 0 [on_grid [expr {$x - 5.0}]]um 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w [size $name W] l [size $name L] nx 3 guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) / 200.0}]
    set half [expr {($ury - $lly) / 400.0}]
    move to [on_grid [expr {$x - $width / 2.0}]]um [on_grid [expr {$y - $half}]]um
    select clear
    set head [expr {$half - 1.08}]
    set stripe [expr {$width / 2.0 - 0.705}]
    set ring_half [expr {$stripe + 3.0}]
    foreach side {-1 1} {
        foreach end {-1 1} {
            draw_rect m1 [expr {$x + $side * $stripe}] [expr {$y + $end * $head - 0.2}] \
                [expr {$x + $side * $ring_half}] [expr {$y + $end * $head + 0.2}]
        }
    }
    tap_ring p [expr {$x - $ring_half}] [expr {$y - $half - 2.5}] [expr {$x + $ring_half}] [expr {$y + $half + 2.5}]
    return [list $half $head $ring_half]
}

# OUTPUT
# Magic's DRC over the top cell, each rule group it finds printed with its count and first box
# under the cell's name, then the GDS written.
proc check_and_write {name gds} {
    file mkdir [file dirname $gds]
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "$name: Magic DRC [expr {[llength $errors] / 2}] rule groups"
    foreach {why boxes} $errors { puts "  $why: [llength $boxes] ([lindex $boxes 0])" }
    gds write $gds
}
