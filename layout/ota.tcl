# Run from the checkout's top by make layout, in Magic with the sky130A rc file.
# The op-amp of cells/ota.sch: the kit's generators draw the transistors and the resistor, this
# script places them, draws the MIM units, guard rings and straps, and wires them by hand.

set netlist build/netlist/ota.spice
set gds build/layout/ota.gds

# SCHEMATIC
# Widths, lengths and finger counts come from the schematic netlist; the layout divides them
# into the units below and stops if they no longer divide.
source layout/draw.tcl
set sizes [read_sizes $netlist ota]
foreach {device parts} {MT 6 M5 20 M1 2 M2 2 M3 2 M4 2 M6 1} {
    if {[size $device nf] % $parts} { error "ota: $device has [size $device nf] fingers, not $parts equal parts" }
    dict set units $device [expr {int([size $device nf]) / $parts}]
}
if {[finger MT] != [finger M5]} { error "ota: MT and M5 fingers differ: [finger MT] and [finger M5] um" }
if {[finger M1] != [finger M2] || [finger M3] != [finger M4]} { error "ota: a matched pair has unequal fingers" }

# DRAWING
# The shared procedures of layout/draw.tcl: grid, rectangles, via stacks, ports, the kit's
# transistors in rows, diffusion columns, gate straps and tap rings.

drc off
load ota
box 0 0 0 0

# CHANNEL
# Metal3 tracks between the source bank above and the pair, mirror, Rz and Cc below; each
# block reaches its track with a metal4 riser. OUT is the lowest, so Cc's plate meets it from
# below without crossing another track.
set track [dict create common 61.0 stage1 59.5 OUT 58.0]
proc track_y {net} { return [dict get $::track $net] }
set left -8.0
set right 170.0

# SOURCE BANK: MT AND M5
# The tail MT and the second-stage source M5 are units of the bias's diode device (8 um
# fingers, L = 1 um, 8 fingers a unit, as MB in cells/bias.sch), so their currents follow its
# ratio; MT's units sit in the middle of each row and M5's on both sides, a common centroid
# for the pair's tail against the second stage. A two-finger dummy tied to VDD ends each row.
set pattern {M5 M5 M5 M5 M5 MT MT MT M5 M5 M5 M5 M5}
set bank {}
array set count {MT 0 M5 0 D 0}
foreach row_y {84.0 71.0} {
    set items [list [list DP[incr count(D)] pfet_01v8 [finger MT] 1 2]]
    foreach device $pattern {
        lappend items [list ${device}_[incr count($device)] pfet_01v8 [finger $device] \
            [size $device L] [dict get $units $device]]
    }
    lappend items [list DP[incr count(D)] pfet_01v8 [finger MT] 1 2]
    set row [mos_row $items 0.0 $row_y 0.8]
    dict set bank $row_y $row
}
if {$count(MT) != 6 || $count(M5) != 20} { error "ota: bank has $count(MT) MT and $count(M5) M5 units" }

# Bars in each row, top down: VDD (every source, the dummies' every column), OUT (M5's
# drains), common (MT's drains). The dummies' gates drop to VDD; the units' gates meet VBP's
# metal3 line above the row.
set bank_right 0
foreach row_y [dict keys $bank] {
    set row [dict get $bank $row_y]
    set vdd_y [expr {$row_y + 2.6}]
    set out_y [expr {$row_y + 0.8}]
    set common_y [expr {$row_y - 1.0}]
    set names [dict keys $row]
    set first [dict get $row [lindex $names 1]]
    set last [dict get $row [lindex $names end-1]]
    set common_left 1e9
    set common_right -1e9
    foreach name $names {
        set device [dict get $row $name]
        if {[string match DP* $name]} {
            foreach x [dict get $device columns] { column_via $x $vdd_y }
            set gate_y [gate_strap $device 1 [first_column $device] [last_column $device]]
            set x [expr {([first_column $device] + [last_column $device]) / 2.0}]
            via_stack $x $gate_y 1 2
            draw_rect m2 [expr {$x - 0.2}] $vdd_y [expr {$x + 0.2}] $gate_y
            continue
        }
        foreach x [sources $device] { column_via $x $vdd_y }
        if {[string match M5* $name]} {
            foreach x [drains $device] { column_via $x $out_y }
        } else {
            foreach x [drains $device] { column_via $x $common_y }
            set common_left [expr {min($common_left, [first_column $device])}]
            set common_right [expr {max($common_right, [last_column $device])}]
        }
    }
    set gate_y [gate_strap $first 1 [first_column $first] [last_column $last]]
    foreach name [lrange $names 1 end-1] {
        set device [dict get $row $name]
        via_stack [expr {([first_column $device] + [last_column $device]) / 2.0}] $gate_y 1 3
    }
    draw_rect m3 -7.0 [expr {$gate_y - 0.3}] [last_column $last] [expr {$gate_y + 0.3}]
    via_stack -7.0 $gate_y 3 4
    bar -5.0 [last_column [dict get $row [lindex $names end]]] $vdd_y
    via_stack -5.0 $vdd_y 2 4
    via_stack -2.0 $vdd_y 1 2
    bar [first_column $first] 166.0 $out_y
    via_stack 166.0 $out_y 2 4
    bar $common_left $common_right $common_y
    set common_x [expr {($common_left + $common_right) / 2.0}]
    via_stack $common_x $common_y 2 4
    set bank_right [expr {max($bank_right, [dict get [dict get $row [lindex $names end]] right])}]
}
if {$bank_right > 164.0} { error "ota: the source bank reaches x = $bank_right, past OUT's riser" }
# Risers: VDD and VBP on the left, OUT on the right, common from the middle down.
draw_rect m4 -5.3 [expr {71.0 + 2.6}] -4.7 94.0
via_stack -5.0 94.0 3 4
draw_rect m4 -7.3 [expr {71.0 + 4.505}] -6.7 97.0
port_label VBP m4 -7.3 96.0 -6.7 97.0
draw_rect m4 165.7 [track_y OUT] 166.3 [expr {84.0 + 0.8}]
via_stack 166.0 [track_y OUT] 3 4
draw_rect m4 [expr {$common_x - 0.3}] [track_y common] [expr {$common_x + 0.3}] [expr {84.0 - 1.0}]
via_stack $common_x [track_y common] 3 4
# The bank's n-well on VDD, its tap ring joined to the VDD bars.
tap_ring n -2.0 64.5 [expr {$bank_right + 2.0}] 90.5
draw_rect nwell -2.6 63.9 [expr {$bank_right + 2.6}] 91.1
port_label VDD m3 $left 93.0 $right 95.0

# INPUT PAIR
# M1 and M2 in a cross-coupled quad (M1 M2 above, M2 M1 below) for a common centroid against
# gradients in both directions, in one n-well tied to their sources; two-finger dummies tied
# to that well end each row so the outer fingers see the same neighbours as the inner ones.
# The gates alternate their contacts top and bottom (L = 0.18 um), so each half's gate joins
# its top and bottom straps by a metal3 riser over its own half; the partner half below or
# above only carries that riser across.
set pair_w [finger M1]
set pair_l [size M1 L]
set pair_nf [dict get $units M1]
set pair {}
foreach {row_y names} {40.0 {DA1 M1_1 M2_1 DA2} 17.0 {DA3 M2_2 M1_2 DA4}} {
    set items {}
    foreach name $names {
        if {[string match DA* $name]} {
            lappend items [list $name pfet_01v8 $pair_w $pair_l 2]
        } else {
            lappend items [list $name pfet_01v8 $pair_w $pair_l $pair_nf]
        }
    }
    set pair [dict merge $pair [mos_row $items 4.0 $row_y 0.8]]
}
# Bars, top down in each row: common (sources, dummies), stage1 (M1's drains), mirror (M2's).
set risers {}
foreach {row_y names} {40.0 {DA1 M1_1 M2_1 DA2} 17.0 {DA3 M2_2 M1_2 DA4}} {
    set common_y [expr {$row_y + 6.0}]
    set stage1_y [expr {$row_y + 2.0}]
    set mirror_y [expr {$row_y - 2.0}]
    foreach name $names {
        set device [dict get $pair $name]
        set x0 [first_column $device]
        set x1 [last_column $device]
        set top [gate_strap $device 1 $x0 $x1]
        set bottom [gate_strap $device -1 $x0 $x1]
        if {[string match DA* $name]} {
            foreach x [dict get $device columns] { column_via $x $common_y }
            set x [expr {($x0 + $x1) / 2.0}]
            via_stack $x $top 1 3
            via_stack $x $bottom 1 3
            draw_rect m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
            via_stack $x $common_y 2 3
            continue
        }
        foreach x [sources $device] { column_via $x $common_y }
        foreach x [drains $device] { column_via $x [expr {[string match M1* $name] ? $stage1_y : $mirror_y}] }
        # risers at a quarter and three quarters of the half's width
        set quarter [expr {$x0 + ($x1 - $x0) / 4.0}]
        set three [expr {$x1 - ($x1 - $x0) / 4.0}]
        set gate [expr {[string match M1* $name] ? "INP" : "INN"}]
        set left_half [expr {[string match M1* $name] == ($row_y == 40.0)}]
        set own [expr {($gate eq "INP") == $left_half ? $quarter : $three}]
        via_stack $own $top 1 3
        via_stack $own $bottom 1 3
        dict lappend risers $gate $own
    }
    set row_left [first_column [dict get $pair [lindex $names 0]]]
    set row_right [last_column [dict get $pair [lindex $names end]]]
    bar 0.5 $row_right $stage1_y
    via_stack 0.5 $stage1_y 2 4
    bar $row_left 29.5 $mirror_y
    via_stack 29.5 $mirror_y 2 4
    bar $row_left 31.0 $common_y
    via_stack 31.0 $common_y 2 4
    via_stack [expr {[dict get [dict get $pair [lindex $names end]] right] + 1.5}] $common_y 1 2
}
# Gate risers span both rows; INN's two meet above the quad, INP's two below it.
set pair_top [expr {40.0 + $pair_w / 2.0 + 0.505}]
set pair_bottom [expr {17.0 - $pair_w / 2.0 - 0.505}]
set inn_y [expr {$pair_top + 1.6}]
set inp_y [expr {$pair_bottom - 1.6}]
foreach x [dict get $risers INN] {
    draw_rect m3 [expr {$x - 0.3}] $pair_bottom [expr {$x + 0.3}] $inn_y
    via_stack $x $inn_y 2 3
}
foreach x [dict get $risers INP] {
    draw_rect m3 [expr {$x - 0.3}] $inp_y [expr {$x + 0.3}] $pair_top
    via_stack $x $inp_y 2 3
}
# INN, the virtual ground, leaves on the left at once, on the side away from OUT.
port_label INN m2 $left [expr {$inn_y - 0.3}] [lindex [lsort -real [dict get $risers INN]] end] [expr {$inn_y + 0.3}]
port_label INP m2 $left [expr {$inp_y - 0.3}] [lindex [lsort -real [dict get $risers INP]] end] [expr {$inp_y + 0.3}]
set pair_right [dict get [dict get $pair DA2] right]
tap_ring n 2.5 [expr {$inp_y - 1.4}] [expr {$pair_right + 1.5}] [expr {$inn_y + 1.4}]
draw_rect nwell 1.9 [expr {$inp_y - 2.0}] [expr {$pair_right + 2.1}] [expr {$inn_y + 2.0}]
draw_rect m4 0.2 [expr {17.0 + 2.0}] 0.8 [track_y stage1]
via_stack 0.5 [track_y stage1] 3 4
draw_rect m4 29.2 [expr {17.0 - 2.0}] 29.8 [expr {42.0 - 2.5}]
draw_rect m4 30.7 [expr {17.0 + 6.0}] 31.3 [track_y common]
via_stack 31.0 [track_y common] 3 4

# MIRROR AND SECOND STAGE
# M3 and M4 interdigitated as M3 M4 M4 M3 (a common centroid for the mirror's ratio, which
# sets the offset) with a one-finger dummy tied to VSS at each end; M6 below, its twelve
# fingers between dummies. All sit in one VSS tap ring; Rz's dummy stripes sit in a VSS ring of
# their own (striped_resistor), the cell's other substrate tap.
# No further p+ ring is drawn between the pair's n-well and this ring: this ring's own p+ side,
# tied to VSS, already faces the pair's well across the gap, where a second ring would sit, and
# the pair's well carries the pair's sources, a common-mode node. The 12 fF from INN to the mirror
# bar that the extraction finds is wiring capacitance between metal layers, which a diffusion
# ring in the substrate does not cut (Magic extracts capacitance only, no substrate resistance).
set mirror_w [finger M3]
set stage_w [finger M6]
set nmos [mos_row [list [list DN1 nfet_01v8 $mirror_w [size M3 L] 1] [list M3_1 nfet_01v8 $mirror_w [size M3 L] [dict get $units M3]] \
    [list M4_1 nfet_01v8 $mirror_w [size M4 L] [dict get $units M4]] [list M4_2 nfet_01v8 $mirror_w [size M4 L] [dict get $units M4]] \
    [list M3_2 nfet_01v8 $mirror_w [size M3 L] [dict get $units M3]] [list DN2 nfet_01v8 $mirror_w [size M3 L] 1]] 37.0 42.0 1.0]
set nmos [dict merge $nmos [mos_row [list [list DN3 nfet_01v8 $stage_w [size M6 L] 1] \
    [list M6_1 nfet_01v8 $stage_w [size M6 L] [size M6 nf]] [list DN4 nfet_01v8 $stage_w [size M6 L] 1]] 37.0 22.0 1.0]]
set n_right 0
dict for {name device} $nmos { set n_right [expr {max($n_right, [dict get $device right])}] }
set n_stage1 [expr {$n_right + 2.5}]
set n_out [expr {$n_right + 4.0}]

# Bars in each row, top down: VSS, then stage1 and mirror (mirror row) or OUT (M6's row).
# Dummies' gates drop to the VSS bar from the top; the active gates leave from the bottom.
foreach {row_y names} {42.0 {DN1 M3_1 M4_1 M4_2 M3_2 DN2} 22.0 {DN3 M6_1 DN4}} {
    set vss_y [expr {$row_y + ($row_y == 42.0 ? 3.0 : 2.5)}]
    set row_left [first_column [dict get $nmos [lindex $names 0]]]
    set row_end [last_column [dict get $nmos [lindex $names end]]]
    foreach name $names {
        set device [dict get $nmos $name]
        if {[string match DN* $name]} {
            foreach x [dict get $device columns] { column_via $x $vss_y }
            set gate_y [gate_strap $device 1 [first_column $device] [last_column $device]]
            set x [expr {([first_column $device] + [last_column $device]) / 2.0}]
            via_stack $x $gate_y 1 2
            draw_rect m2 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] $gate_y
            continue
        }
        foreach x [sources $device] { column_via $x $vss_y }
        switch -glob -- $name {
            M3* { foreach x [drains $device] { column_via $x [expr {$row_y - 2.5}] } }
            M4* { foreach x [drains $device] { column_via $x [expr {$row_y + 0.5}] } }
            M6* { foreach x [drains $device] { column_via $x [expr {$row_y - 1.5}] } }
        }
    }
    bar 35.5 $row_end $vss_y
    via_stack 35.5 $vss_y 1 2
}
# mirror: M3's drains and the gates, the diode joined under the row, out to the pair's riser
set first [dict get $nmos M3_1]
set last [dict get $nmos M3_2]
set gate_y [gate_strap $first -1 [first_column $first] [last_column $last]]
set x [expr {([first_column $first] + [last_column $first]) / 2.0}]
via_stack $x $gate_y 1 2
draw_rect m2 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] [expr {42.0 - 2.5}]
bar 29.5 [last_column $last] [expr {42.0 - 2.5}]
via_stack 29.5 [expr {42.0 - 2.5}] 2 4
# stage1: M4's drains and M6's gate to a riser on the right
bar [first_column [dict get $nmos M4_1]] $n_stage1 [expr {42.0 + 0.5}]
via_stack $n_stage1 [expr {42.0 + 0.5}] 2 4
set device [dict get $nmos M6_1]
set gate_y [gate_strap $device -1 [first_column $device] [last_column $device]]
via_stack [last_column $device] $gate_y 1 2
bar [last_column $device] $n_stage1 $gate_y
via_stack $n_stage1 $gate_y 2 4
draw_rect m4 [expr {$n_stage1 - 0.3}] $gate_y [expr {$n_stage1 + 0.3}] [track_y stage1]
via_stack $n_stage1 [track_y stage1] 3 4
# OUT: M6's drains to a riser on the right
bar [first_column $device] $n_out [expr {22.0 - 1.5}]
via_stack $n_out [expr {22.0 - 1.5}] 2 4
draw_rect m4 [expr {$n_out - 0.3}] [expr {22.0 - 1.5}] [expr {$n_out + 0.3}] [track_y OUT]
via_stack $n_out [track_y OUT] 3 4
set n_bottom [expr {22.0 - $stage_w / 2.0 - 2.0}]
set n_top [expr {42.0 + $mirror_w / 2.0 + 2.0}]
tap_ring p 35.5 $n_bottom [expr {$n_right + 1.0}] $n_top
draw_rect m1 39.7 1.0 40.3 [expr {$n_bottom + 0.15}]
via_stack 40.0 1.0 1 3

# RZ
# The zero resistor is the middle of three equal stripes, so its edges see the same
# neighbours on both sides; the outer two are dummies with both heads on VSS, in a tap ring.
set rz_x [expr {$n_out + 6.5}]
set rz_y 40.0
lassign [striped_resistor RZ $rz_x $rz_y] rz_half head ring_half
draw_rect m1 [expr {$rz_x - 0.3}] 1.0 [expr {$rz_x + 0.3}] [expr {$rz_y - $rz_half - 2.35}]
via_stack $rz_x 1.0 1 3
via_stack $rz_x [expr {$rz_y + $head}] 1 4
draw_rect m4 [expr {$rz_x - 0.3}] [expr {$rz_y + $head}] [expr {$rz_x + 0.3}] [track_y stage1]
via_stack $rz_x [track_y stage1] 3 4
via_stack $rz_x [expr {$rz_y - $head}] 1 4
set zero_y [expr {$rz_y - $head}]

# CC
# Four MIM units of the schematic's size, top plates (zero) joined in metal4 between them,
# one metal3 bottom plate (OUT) under all four that reaches OUT's track above.
set cc_side [size CC1 W]
set cc_gap 1.9
set cc_x [expr {$rz_x + $ring_half + 3.0}]
set cc_y 4.0
set cc_pitch [expr {$cc_side + 0.4 + $cc_gap}]
draw_rect m3 $cc_x $cc_y [expr {$cc_x + $cc_pitch + $cc_side + 0.4}] [expr {[track_y OUT] + 0.3}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set x [expr {$cc_x + $i * $cc_pitch}]
        set y [expr {$cc_y + $j * $cc_pitch}]
        draw_rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $cc_side}] [expr {$y + 0.2 + $cc_side}]
        draw_rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $cc_side}] [expr {$y + $cc_side}]
        draw_rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $cc_side + 0.005}] [expr {$y + $cc_side + 0.005}]
    }
}
set middle [expr {$cc_side / 2.0}]
foreach j {0 1} {
    set y [expr {$cc_y + $j * $cc_pitch + $middle}]
    draw_rect m4 [expr {$cc_x + $cc_side}] [expr {$y - 1.0}] [expr {$cc_x + $cc_pitch + 0.4}] [expr {$y + 1.0}]
}
foreach i {0 1} {
    set x [expr {$cc_x + $i * $cc_pitch + $middle}]
    draw_rect m4 [expr {$x - 1.0}] [expr {$cc_y + $cc_side}] [expr {$x + 1.0}] [expr {$cc_y + $cc_pitch + 0.4}]
}
draw_rect m4 [expr {$rz_x - 0.3}] [expr {$zero_y - 1.0}] [expr {$cc_x + 0.4}] [expr {$zero_y + 0.3}]
if {$zero_y - 1.0 < $cc_y + $cc_pitch + 0.4} { error "ota: zero's strap misses Cc's upper units" }

# TRACKS AND RAILS
draw_rect m3 0.2 [expr {[track_y stage1] - 0.3}] [expr {$rz_x + 0.3}] [expr {[track_y stage1] + 0.3}]
draw_rect m3 30.7 [expr {[track_y common] - 0.3}] [expr {$common_x + 0.3}] [expr {[track_y common] + 0.3}]
draw_rect m3 [expr {$n_out - 0.3}] [expr {[track_y OUT] - 0.3}] $right [expr {[track_y OUT] + 0.3}]
port_label OUT m3 [expr {$right - 1.0}] [expr {[track_y OUT] - 0.3}] $right [expr {[track_y OUT] + 0.3}]
port_label VSS m3 $left 0.0 $right 2.0

check_and_write ota $gds
puts "ota: written $gds"
quit -noprompt
