# Run from the checkout's top by make layout, in Magic with the sky130A rc file.

set netlist build/netlist/testmux.spice
set gds build/layout/testmux.gds

# SCHEMATIC
# Each leg's sizes come from the schematic netlist: the poly resistor, then the nfet and pfet
# that it feeds, matched to their nets.
set cell ""
set devices {}
set stream [open $netlist]
foreach line [split [read $stream] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        .subckt { set cell [lindex $words 1] }
        .ends   { set cell "" }
        XM* - XR* {
            if {$cell ne "testmux"} { continue }
            set sizes {}
            foreach key {W L nf} {
                if {[regexp "\\m$key=(\[0-9.\]+)" $line -> value]} { dict set sizes $key $value }
            }
            if {![dict exists $sizes W] || ![dict exists $sizes L]} {
                error "testmux: [lindex $words 0] has no W and L"
            }
            dict set devices [lindex $words 0] [list [lrange $words 1 4] $sizes]
        }
    }
}
close $stream
foreach name {XM1 XM2 XM3 XM4 XR1 XR2} {
    if {![dict exists $devices $name]} { error "testmux: the netlist has no $name" }
}
# legs: resistor, nfet, pfet, the leg's input, middle and select nets
set legs {}
foreach {resistor nfet pfet} {XR1 XM1 XM2 XR2 XM3 XM4} {
    lassign [lindex [dict get $devices $resistor] 0] middle input
    lassign [lindex [dict get $devices $nfet] 0] n_drain select
    lassign [lindex [dict get $devices $pfet] 0] p_drain select_b
    if {$n_drain ne $middle} { error "testmux: $nfet does not sit behind $resistor" }
    lappend legs [list $resistor $nfet $pfet $input $middle $select $select_b]
}

# DRAWING
# The shared procedures of layout/draw.tcl: grid, rectangles, via stacks and ports.
source layout/draw.tcl

# A via1 on a 0.23 um source or drain strip, its metal1 widened to hold it.
proc strip_via {x y} {
    draw_rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    draw_square via1 $x $y 0.13
    draw_rect m2 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
}

# A contact on a guard ring's local interconnect, with a metal1 stub out to a rail.
proc ring_tap {x y x1 y1} {
    draw_square mcon $x $y 0.085
    draw_rect m1 [expr {min($x, $x1) - 0.2}] [expr {min($y, $y1) - 0.2}] [expr {max($x, $x1) + 0.2}] [expr {max($y, $y1) + 0.2}]
}

drc off
load testmux
box 0 0 0 0

# KIT GENERATOR OFFSETS
# Where the kit's generators draw, from the centre line of a device's guard ring at its lower
# left, for L = 0.15 um: source and drain strips every 0.48 um from 0.57 um, their metal1 from
# 0.785 um (nfet) or 0.83 um (pfet) up for W; gate pads alternate below, at 0.51 um, and above,
# at W + 1.06 or W + 1.15 um. The resistor's end pads sit at 0.595 to 2.7 um and from L + 2.59 um.
set finger_pitch 0.48
set first_strip 0.57
set gate_low 0.51
dict set gate_high nfet_01v8_lvt 1.06
dict set gate_high pfet_01v8 1.15
dict set ring_top nfet_01v8_lvt 1.57
dict set ring_top pfet_01v8 1.66

# PLACEMENT
# Two legs in rows, leg 1 above and leg 2 mirrored below, TOUT between them; each row is the
# poly resistor, the nfet and the pfet from the left, with a 3.5 um channel between devices for
# each gate's riser. The nfets' and resistors' rings face the VSS rail between the rows.
set channel 3.5
set row_gap 4.0
set row_height 0.0
foreach leg $legs {
    lassign $leg resistor nfet pfet
    foreach device [list $nfet $pfet] kind {nfet_01v8_lvt pfet_01v8} {
        set width [expr {[dict get [lindex [dict get $devices $device] 1] W] / [dict get [lindex [dict get $devices $device] 1] nf]}]
        set row_height [expr {max($row_height, $width + [dict get $ring_top $kind])}]
    }
}
set rows [list 0.0 [expr {-$row_gap - $row_height}]]
set rail_vss [expr {-$row_gap / 2.0}]

set count 0
set tout_risers {}
set right 0.0
foreach leg $legs row_y $rows side {1 -1} {
    lassign $leg resistor nfet pfet input middle select select_b
    # side 1: TOUT's bar low and the gates rise to the top edge; side -1 the other way
    set x 0.0

    # RESISTOR
    set sizes [lindex [dict get $devices $resistor] 1]
    set r_width [dict get $sizes W]
    set r_length [dict get $sizes L]
    box [on_grid $x]um [on_grid $row_y]um [on_grid $x]um [on_grid $row_y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r[incr count] \
        w $r_width l $r_length wmax 0 guard 1
    set r_ring [expr {$r_width + 1.13}]
    set r_pad_x [expr {$x + 0.565 + $r_width / 2.0}]
    set low_pad [expr {$row_y + 1.65}]
    set high_pad [expr {$row_y + $r_length + 3.64}]
    set resistor_top [expr {$row_y + $r_length + 5.29}]
    if {$side == 1} {
        set input_pad $low_pad
        set middle_pad $high_pad
    } else {
        set input_pad $high_pad
        set middle_pad $low_pad
    }
    # ring to VSS on the side facing the rail
    set ring_edge [expr {$side == 1 ? $row_y : $resistor_top}]
    ring_tap [expr {$x + $r_ring / 2.0}] $ring_edge [expr {$x + $r_ring / 2.0}] $rail_vss
    # input out to the left edge on metal2
    via_stack $r_pad_x $input_pad 1 2
    port_label $input m2 -4.0 [expr {$input_pad - 0.3}] $r_pad_x [expr {$input_pad + 0.3}]
    via_stack $r_pad_x $middle_pad 1 2
    set x [expr {$x + $r_ring + $channel}]

    # TRANSISTORS
    set middle_bar ""
    set tout_bar ""
    foreach device [list $nfet $pfet] kind {nfet_01v8_lvt pfet_01v8} gate_net [list $select $select_b] {
        set sizes [lindex [dict get $devices $device] 1]
        set fingers [dict get $sizes nf]
        set width [expr {[dict get $sizes W] / $fingers}]
        box [on_grid $x]um [on_grid $row_y]um [on_grid $x]um [on_grid $row_y]um
        magic::gencell sky130::sky130_fd_pr__$kind [string index $kind 0]fet[incr count] \
            w $width l [dict get $sizes L] nf $fingers guard 1 topc 1 botc 1
        set ring_right [expr {2 * $first_strip + $fingers * $finger_pitch}]
        set top [expr {$width + [dict get $ring_top $kind]}]

        # source and drain strips: even ones to TOUT, odd ones to the middle node
        set tout_y [expr {$row_y + ($side == 1 ? 0.3 : 0.7) * $width + 0.8}]
        set middle_y [expr {$row_y + ($side == 1 ? 0.7 : 0.3) * $width + 0.8}]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set strip_x [expr {$x + $first_strip + $strip * $finger_pitch}]
            strip_via $strip_x [expr {$strip % 2 ? $middle_y : $tout_y}]
        }
        lappend middle_bar $middle_y [expr {$x + $ring_right - 0.3}]
        lappend tout_bar $tout_y $x [expr {$x + $ring_right}]
        lappend tout_risers [expr {$x + $ring_right / 2.0}]

        # gate pads joined below and above, then out to a riser in the channel on the left
        set riser [expr {$x - $channel / 2.0}]
        set pad_low [expr {$row_y + $gate_low}]
        set pad_high [expr {$row_y + $width + [dict get $gate_high $kind]}]
        foreach pad [list $pad_low $pad_high] {
            draw_rect m1 $riser [expr {$pad - 0.115}] [expr {$x + $ring_right - $first_strip}] [expr {$pad + 0.115}]
            via_stack $riser $pad 1 3
        }
        if {$side == 1} {
            set port_y [expr {$row_y + $row_height + 2.0}]
            draw_rect m3 [expr {$riser - 0.3}] [expr {$pad_low - 0.3}] [expr {$riser + 0.3}] $port_y
            port_label $gate_net m3 [expr {$riser - 0.3}] [expr {$port_y - 1.0}] [expr {$riser + 0.3}] $port_y
        } else {
            set port_y [expr {$row_y - 2.0}]
            draw_rect m3 [expr {$riser - 0.3}] $port_y [expr {$riser + 0.3}] [expr {$pad_high + 0.3}]
            port_label $gate_net m3 [expr {$riser - 0.3}] $port_y [expr {$riser + 0.3}] [expr {$port_y + 1.0}]
        }

        # bodies: the nfet's ring to the VSS rail, the pfet's n-well ring to the VDD rail on the right
        if {$kind eq "nfet_01v8_lvt"} {
            set ring_edge [expr {$side == 1 ? $row_y : $row_y + $top}]
            foreach share {0.25 0.75} {
                ring_tap [expr {$x + $share * $ring_right}] $ring_edge [expr {$x + $share * $ring_right}] $rail_vss
            }
        } else {
            set vdd_x [expr {$x + $ring_right + 1.5}]
            foreach share {0.25 0.75} {
                ring_tap [expr {$x + $ring_right}] [expr {$row_y + $share * $top}] $vdd_x [expr {$row_y + $share * $top}]
            }
        }
        set x [expr {$x + $ring_right + $channel}]
    }
    set right [expr {max($right, $vdd_x)}]
    set nfet_left [expr {$r_ring + $channel}]

    # middle node on metal2 from the resistor's pad over both transistors
    draw_rect m2 $r_pad_x [expr {$middle_pad - 0.3}] [expr {$r_pad_x + 0.3}] [expr {$middle_pad + 0.3}]
    set middle_y [lindex $middle_bar 0]
    draw_rect m2 [expr {$r_pad_x - 0.3}] [expr {min($middle_pad, $middle_y) - 0.3}] [expr {$r_pad_x + 0.3}] [expr {max($middle_pad, $middle_y) + 0.3}]
    draw_rect m2 [expr {$r_pad_x - 0.3}] [expr {$middle_y - 0.3}] [lindex $middle_bar end] [expr {$middle_y + 0.3}]
    # TOUT on metal2 along both transistors, across the channel between them (the nfet and the
    # pfet share W, so their bars sit at one height)
    lassign $tout_bar tout_y from
    set to [lindex $tout_bar end]
    if {[lindex $tout_bar 3] != $tout_y} { error "testmux: the nfet and the pfet of $resistor differ in W" }
    draw_rect m2 [expr {$from + 0.3}] [expr {$tout_y - 0.3}] [expr {$to - 0.3}] [expr {$tout_y + 0.3}]
    dict set tout_levels $side [lindex $tout_bar 0]
}

# TOUT
# A metal3 riser over the middle of each transistor column joins the two rows' bars; the port
# sits between the rows.
foreach riser [lsort -unique -real $tout_risers] {
    set high [dict get $tout_levels 1]
    set low [dict get $tout_levels -1]
    via_stack $riser $high 2 3
    via_stack $riser $low 2 3
    draw_rect m3 [expr {$riser - 0.3}] $low [expr {$riser + 0.3}] $high
}
set riser [lindex [lsort -real $tout_risers] 0]
port_label TOUT m3 [expr {$riser - 0.3}] [expr {$rail_vss - 0.5}] [expr {$riser + 0.3}] [expr {$rail_vss + 0.5}]

# RAILS
port_label VSS m1 -4.0 [expr {$rail_vss - 0.5}] [expr {$right - 1.5 - $channel}] [expr {$rail_vss + 0.5}]
port_label VDD m1 [expr {$right - 0.5}] [expr {[lindex $rows 1] - 0.5}] [expr {$right + 0.5}] [expr {$row_height + 0.5}]

file mkdir [file dirname $gds]
gds write $gds
puts "testmux: [llength $legs] legs, [dict size $devices] devices"
quit -noprompt
