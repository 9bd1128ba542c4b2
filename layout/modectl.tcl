# Run from the checkout's top by make layout, in Magic with the sky130A rc file.
# The mode logic of cells/modectl.sch: the kit's generator draws every transistor (all one
# finger), this script places them in rows, draws the tap rings, and wires them by hand.

set netlist build/netlist/modectl.spice
set gds build/layout/modectl.gds

# SCHEMATIC
# Each subcell's sizes (ck_inv, ck_nand2, ck_nor2, ck_drive1/2/3) and modectl's instances with
# their nets come from the schematic netlist; every device must be one finger.
source layout/draw.tcl
foreach cell {ck_inv ck_nand2 ck_nor2 ck_drive1 ck_drive2 ck_drive3} {
    dict set cell_sizes $cell [read_sizes $netlist $cell]
    dict for {device values} [dict get $cell_sizes $cell] {
        if {[dict get $values nf] != 1} { error "modectl: $cell $device has [dict get $values nf] fingers, not one" }
    }
}
# each instance as {type {pins}}: x<n> VDD VSS pins... type
set instances [dict map {name words} [read_instances $netlist modectl] {
    list [lindex $words end] [lrange $words 2 end-1]
}]
proc instance_type {name} { return [lindex [dict get $::instances $name] 0] }
proc instance_pins {name} { return [lindex [dict get $::instances $name] 1] }
proc sz {cell device key} { return [dict get $::cell_sizes $cell $device $key] }

# DRAWING
# The shared procedures of layout/draw.tcl: the netlist reader, grid, rectangles, ports and tap
# rings.

drc off
load modectl
box 0 0 0 0

# ROW GEOMETRY
# Every row is the same: nfets along the bottom in a p tap ring (VSS), pfets above them in an
# n tap ring (VDD) on their own n-well, one column of a pfet over an nfet for each gate input or
# driver stage. Heights from the row's base: the p ring from 0 to 4.2 um, the nfets' tops at
# 3.2 um, the n ring from 5.4 to 9.5 um, the pfets' bottoms at 6.4 um; joins of two diffusions
# in metal2 bars below the nfets (0.9 um) and above the pfets (8.75 um). The nets between
# columns run on metal3 at the levels below, reached from each diffusion or gate by a metal2
# stub; a metal3 line meets metal2 only at its own vias, and crosses the rest.
set row_pitch 11.0
set p_ring_top 4.2
set n_ring_bottom 5.4
set n_ring_top 9.5
set n_top 3.2
set p_bottom 6.4
set n_join 0.9
set p_join 8.75
set levels {2.1 2.75 3.4 4.05 4.7 5.35 6.0 6.65 7.3}
proc level {index} { return [lindex $::levels $index] }
# A column's right diffusion lies at its x; its gate's metal2 riser 1.6 um to the left.
set column_pitch 2.6
set gate_offset 1.6

# Vias of one cut size each, their metal padded as Magic's sky130 rules ask.
proc via1_at {x y} {
    draw_rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    draw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw_rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}
proc via2_at {x y} {
    draw_rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    draw_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw_rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
# A metal2 riser of one net; every piece of metal2 is recorded with its net, and two nets closer
# than 0.14 um stop the script before Magic's check.
set metal2 {}
proc riser {net x y0 y1} {
    set lo [expr {min($y0, $y1) - 0.19}]
    set hi [expr {max($y0, $y1) + 0.19}]
    draw_rect m2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] $hi
    lappend ::metal2 [list $net [expr {$x - 0.14}] $lo [expr {$x + 0.14}] $hi]
}
proc m2_bar {net x0 x1 y} {
    set lo [expr {min($x0, $x1) - 0.14}]
    set hi [expr {max($x0, $x1) + 0.14}]
    draw_rect m2 $lo [expr {$y - 0.14}] $hi [expr {$y + 0.14}]
    lappend ::metal2 [list $net $lo [expr {$y - 0.14}] $hi [expr {$y + 0.14}]]
}
proc m3_line {x0 x1 y} { draw_rect m3 [expr {min($x0, $x1) - 0.17}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.17}] [expr {$y + 0.15}] }

# One transistor of the kit's generator, both gate contacts drawn, centred on (x, y).
proc device {name kind w l x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) / 200.0}]
    set height [expr {($ury - $lly) / 200.0}]
    move to [on_grid [expr {$x - $width / 2.0}]]um [on_grid [expr {$y - $height / 2.0}]]um
    select clear
}

# COLUMNS
# A column is a pfet over an nfet. Each of its four diffusions names its net; a gate is either
# shared (one net on both devices) or, in a driver's last column, the pfet's on VSS and the
# nfet's on VDD. Nets on VDD and VSS go by metal2 straight to the ring beyond the row; every
# other net is a terminal of a metal3 line, unless its cell joins it below or above the row.
# Returns the terminals as {net x y_low y_high}.
set device_count 0
proc column {base X cell p n gate pl pr nl nr} {
    global n_top p_bottom n_ring_bottom n_ring_top p_ring_top gate_offset device_count
    set terminals {}
    set pl_x [expr {$X - [sz $cell $p L] - 0.29}]
    set nl_x [expr {$X - [sz $cell $n L] - 0.29}]
    set p_w [sz $cell $p W]
    set n_w [sz $cell $n W]
    set p_y [expr {$base + $p_bottom + $p_w / 2.0}]
    set n_y [expr {$base + $n_top - $n_w / 2.0}]
    device p[incr device_count] pfet_01v8 $p_w [sz $cell $p L] [expr {$X - [sz $cell $p L] / 2.0 - 0.145}] $p_y
    # the transmission gate's nfet is the low-threshold device, as in the schematic
    set kind [expr {[string match ck_drive* $cell] && $n eq "M8" ? "nfet_01v8_lvt" : "nfet_01v8"}]
    device n[incr device_count] $kind $n_w [sz $cell $n L] [expr {$X - [sz $cell $n L] / 2.0 - 0.145}] $n_y
    # The gate contacts that face away from the middle (the pfet's upper, the nfet's lower) stay
    # unused; their metal1 is lengthened outwards to the rule's least area.
    set p_centre [expr {$X - [sz $cell $p L] / 2.0 - 0.145}]
    set n_centre [expr {$X - [sz $cell $n L] / 2.0 - 0.145}]
    draw_rect m1 [expr {$p_centre - 0.145}] [expr {$p_y + $p_w / 2.0 + 0.205}] [expr {$p_centre + 0.145}] [expr {$p_y + $p_w / 2.0 + 0.535}]
    draw_rect m1 [expr {$n_centre - 0.145}] [expr {$n_y - $n_w / 2.0 - 0.49}] [expr {$n_centre + 0.145}] [expr {$n_y - $n_w / 2.0 - 0.16}]
    foreach net [list $pl $pr $nl $nr] x [list $pl_x $X $nl_x $X] y [list $p_y $p_y $n_y $n_y] {
        via1_at $x $y
        switch -- $net {
            VDD { riser VDD $x $y [expr {$base + $n_ring_top}]; via1_at $x [expr {$base + $n_ring_top}] }
            VSS { riser VSS $x $y $base; via1_at $x $base }
            default { lappend terminals [list $net $x $y $y] }
        }
    }
    # gate contacts: the pfet's lower pad and the nfet's upper pad
    set p_pad [expr {$base + $p_bottom - 0.32}]
    set n_pad [expr {$base + $n_top + 0.275}]
    set x_gate [expr {$X - $gate_offset}]
    if {$gate eq "split"} {
        # pfet's gate on VSS from the left, nfet's on VDD from the right
        draw_rect m1 [expr {$x_gate - 0.13}] [expr {$p_pad - 0.115}] $p_centre [expr {$p_pad + 0.115}]
        via1_at $x_gate $p_pad
        riser VSS $x_gate $p_pad [expr {$base + $p_ring_top}]
        via1_at $x_gate [expr {$base + $p_ring_top}]
        set x_tie [expr {$X + 0.9}]
        draw_rect m1 $n_centre [expr {$n_pad - 0.115}] [expr {$x_tie + 0.13}] [expr {$n_pad + 0.115}]
        via1_at $x_tie $n_pad
        riser VDD $x_tie $n_pad [expr {$base + $n_ring_bottom}]
        via1_at $x_tie [expr {$base + $n_ring_bottom}]
        return $terminals
    }
    draw_rect m1 [expr {$x_gate - 0.13}] [expr {$p_pad - 0.115}] $p_centre [expr {$p_pad + 0.115}]
    draw_rect m1 [expr {$x_gate - 0.13}] [expr {$n_pad - 0.115}] $n_centre [expr {$n_pad + 0.115}]
    via1_at $x_gate $p_pad
    via1_at $x_gate $n_pad
    riser $gate $x_gate $n_pad $p_pad
    switch -- $gate {
        VDD { via1_at $x_gate [expr {$base + $n_ring_bottom}] }
        VSS { via1_at $x_gate [expr {$base + $p_ring_top}] }
        default { lappend terminals [list $gate $x_gate $n_pad $p_pad] }
    }
    return $terminals
}

# A join of diffusions beyond the devices: risers from their vias to a metal2 bar.
proc join_bar {net y points} {
    set xs {}
    foreach point $points {
        lassign $point x from
        riser $net $x $from $y
        lappend xs $x
    }
    m2_bar $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# CELLS
# Each gate or driver as columns from x; its inner nets take the instance's name. Returns its
# terminals, and the columns' x after it.
proc draw_cell {instance base x {inputs {}}} {
    global column_pitch n_join p_join n_top p_bottom
    set cell [instance_type $instance]
    set pins [instance_pins $instance]
    if {[llength $inputs]} { set pins [list {*}$inputs [lindex $pins end]] }
    set terminals {}
    set next [expr {$x + $column_pitch}]
    switch -- $cell {
        ck_inv {
            lassign $pins a y
            set terminals [column $base $x $cell M1 M2 $a VDD $y VSS $y]
            return [list $terminals $next]
        }
        ck_nand2 {
            # pfets in parallel onto Y, nfets in series: A's next to Y, B's on VSS (the stack
            # joined below the row)
            lassign $pins a b y
            set stack ${instance}_stack
            set terminals [column $base $x $cell M1 M3 $a VDD $y $stack $y]
            set right [expr {$next}]
            lappend terminals {*}[column $base $right $cell M2 M4 $b $y VDD $stack VSS]
            set p_y [expr {$base + $p_bottom + [sz $cell M1 W] / 2.0}]
            set n_y [expr {$base + $n_top - [sz $cell M3 W] / 2.0}]
            set p_y2 [expr {$base + $p_bottom + [sz $cell M2 W] / 2.0}]
            set n_y2 [expr {$base + $n_top - [sz $cell M4 W] / 2.0}]
            join_bar $y [expr {$base + $p_join}] [list [list $x $p_y] [list [expr {$right - [sz $cell M2 L] - 0.29}] $p_y2]]
            join_bar $stack [expr {$base + $n_join}] [list [list [expr {$x - [sz $cell M3 L] - 0.29}] $n_y] \
                [list [expr {$right - [sz $cell M4 L] - 0.29}] $n_y2]]
            # the stack is joined below and B's pfet joined to Y above: neither needs metal3
            set kept {}
            set joined [expr {$right - [sz $cell M2 L] - 0.29}]
            foreach terminal $terminals {
                lassign $terminal net tx
                if {$net eq $stack || ($net eq $y && abs($tx - $joined) < 0.01)} { continue }
                lappend kept $terminal
            }
            return [list $kept [expr {$right + $column_pitch}]]
        }
        ck_nor2 {
            # pfets in series: A's on VDD, B's onto Y (the stack joined above the row); nfets in
            # parallel onto Y (joined below the row)
            lassign $pins a b y
            set stack ${instance}_stack
            set terminals [column $base $x $cell M1 M3 $a VDD $stack VSS $y]
            set right [expr {$next}]
            lappend terminals {*}[column $base $right $cell M2 M4 $b $stack $y $y VSS]
            set p_y [expr {$base + $p_bottom + [sz $cell M1 W] / 2.0}]
            set n_y [expr {$base + $n_top - [sz $cell M3 W] / 2.0}]
            set p_y2 [expr {$base + $p_bottom + [sz $cell M2 W] / 2.0}]
            set n_y2 [expr {$base + $n_top - [sz $cell M4 W] / 2.0}]
            set left2 [expr {$right - [sz $cell M2 L] - 0.29}]
            join_bar $stack [expr {$base + $p_join}] [list [list $x $p_y] [list $left2 $p_y2]]
            join_bar $y [expr {$base + $n_join}] [list [list $x $n_y] [list [expr {$right - [sz $cell M4 L] - 0.29}] $n_y2]]
            # Y keeps A's nfet and B's pfet as terminals; B's nfet reaches it through the bar
            set kept {}
            set joined [expr {$right - [sz $cell M4 L] - 0.29}]
            foreach terminal $terminals {
                lassign $terminal net tx
                if {$net eq $stack || ($net eq $y && abs($tx - $joined) < 0.01)} { continue }
                lappend kept $terminal
            }
            return [list $kept [expr {$right + $column_pitch}]]
        }
        ck_drive1 - ck_drive2 - ck_drive3 {
            # IN -> middle -> OUT_B through two inverters; IN -> pass through an inverter, then
            # pass -> OUT through the always-on transmission gate, which balances OUT's delay
            # against OUT_B's. Columns: M1/M2 (middle), M5/M6 (pass), M3/M4 (OUT_B), M7/M8 (OUT).
            lassign $pins in out out_b
            set middle ${instance}_middle
            set pass ${instance}_pass
            set terminals [column $base $x $cell M1 M2 $in VDD $middle VSS $middle]
            set x [expr {$x + $column_pitch}]
            lappend terminals {*}[column $base $x $cell M5 M6 $in VDD $pass VSS $pass]
            set x [expr {$x + $column_pitch}]
            lappend terminals {*}[column $base $x $cell M3 M4 $middle VDD $out_b VSS $out_b]
            set x [expr {$x + $column_pitch}]
            lappend terminals {*}[column $base $x $cell M7 M8 split $pass $out $pass $out]
            return [list $terminals [expr {$x + $column_pitch}]]
        }
    }
    error "modectl: no drawing for $cell"
}

# TRACKS
# Vertical metal2 tracks left of the rows carry the inputs and the decoded mode lines to every
# row that takes them; each row reaches a track on metal3. The phases' tracks stand nearest the
# rows, so that their metal3 runs into the rows are the shortest; the static mode lines and
# IRST lie further out.
set track_names {MODE1 MODE0 IRST mode1_b mode01 mode10 mode10_b loop loop_b P2 P1 P2E P1E}
set track_x0 2.0
set track_pitch 0.9
set index 0
foreach name $track_names {
    dict set track_x $name [expr {$track_x0 + $index * $track_pitch}]
    incr index
}
set ring_left [expr {$track_x0 + ([llength $track_names] - 1) * $track_pitch + 1.5}]
set first_column [expr {$ring_left + 2.5}]
set ring_right [expr {$first_column + 5 * $column_pitch + 2.0}]
set vss_x [expr {$ring_right + 1.2}]
set vdd_x [expr {$ring_right + 2.2}]
set right_edge [expr {$ring_right + 4.5}]
set left_edge 0.0
set track_points {}

# ROWS
# Each row: its cells left to right from the first column, and the metal3 level of each net
# that runs along it. A net on a track runs left to its track; a port runs right to the edge.
proc draw_row {base cells nets} {
    global first_column ring_left ring_right vss_x vdd_x right_edge track_x track_points
    global p_ring_top n_ring_bottom n_ring_top
    set x $first_column
    set terminals {}
    foreach item $cells {
        lassign $item instance inputs
        if {$instance eq "-"} {
            set x [expr {$x + 2 * $::column_pitch}]
            continue
        }
        lassign [draw_cell $instance $base $x $inputs] found x
        lappend terminals {*}$found
    }
    foreach terminal $terminals {
        if {[lsearch -exact [dict keys $nets] [lindex $terminal 0]] < 0} { error "modectl: [lindex $terminal 0] has no metal3 level in its row" }
    }
    foreach {net index} $nets {
        set y [expr {$base + [level $index]}]
        set xs {}
        foreach terminal $terminals {
            lassign $terminal name tx ty0 ty1
            if {$name ne $net} { continue }
            riser $net $tx [expr {min($ty0, $y)}] [expr {max($ty1, $y)}]
            via2_at $tx $y
            lappend xs $tx
        }
        if {[llength $xs] == 0 && ![dict exists $track_x $net]} { error "modectl: net $net has no terminal in its row" }
        if {[dict exists $track_x $net]} {
            lappend xs [dict get $track_x $net]
            via2_at [dict get $track_x $net] $y
            dict lappend track_points $net $y
        }
        if {[dict exists $::inputs $net] && ![dict exists $::labelled $net]} {
            # an input's first row: on to the left edge, labelled there; a phase's unused
            # complement beside it on a metal3 stub at a level no line of the row takes
            lappend xs $::left_edge
            port_label $net m3 $::left_edge [expr {$y - 0.15}] [expr {$::left_edge + 1.0}] [expr {$y + 0.15}]
            dict set ::labelled $net 1
            set complement [dict get $::inputs $net]
            if {$complement ne ""} {
                set stub [expr {$base + [level 7]}]
                m3_line $::left_edge [expr {$::left_edge + 1.0}] $stub
                port_label $complement m3 $::left_edge [expr {$stub - 0.15}] [expr {$::left_edge + 1.0}] [expr {$stub + 0.15}]
            }
        }
        if {[regexp {^[A-Z]} $net] && ![dict exists $track_x $net]} {
            # a switch-control output: on to the right edge, labelled there
            lappend xs $right_edge
            port_label $net m3 [expr {$right_edge - 1.0}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
        }
        m3_line [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
    # TAPS
    # The p ring is the substrate tap of the row's nfets (their bodies, VSS); the n ring is the
    # tap of the n-well under the row's pfets (their bodies, VDD). Each ring's right side runs on
    # in metal1 to its metal2 supply strap.
    tap_ring p $ring_left $base $ring_right [expr {$base + $p_ring_top}]
    tap_ring n $ring_left [expr {$base + $n_ring_bottom}] $ring_right [expr {$base + $n_ring_top}]
    draw_rect nwell [expr {$ring_left - 0.6}] [expr {$base + $n_ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$base + $n_ring_top + 0.6}]
    set y [expr {$base + $p_ring_top / 2.0}]
    draw_rect m1 [expr {$ring_right - 0.1}] [expr {$y - 0.2}] [expr {$vss_x + 0.13}] [expr {$y + 0.2}]
    via1_at $vss_x $y
    set y [expr {$base + ($n_ring_bottom + $n_ring_top) / 2.0}]
    draw_rect m1 [expr {$ring_right - 0.1}] [expr {$y - 0.2}] [expr {$vdd_x + 0.13}] [expr {$y + 0.2}]
    via1_at $vdd_x $y
}

# INPUTS
# The inputs enter on the left edge, each in the first row that takes it, on metal3 to its track:
# the phases from clkgen beside the rows they gate, so each phase's track spans only its own
# rows, and the mode pins and IRST beside the decode and reset rows. The complementary phases
# are ports of the schematic that no gate uses; each is labelled beside its phase on a short
# metal3 stub, connected to nothing.
set inputs {P1 P1_B P2 P2_B P1E P1E_B P2E P2E_B IRST {} MODE1 {} MODE0 {}}
set labelled {}
set base 0.0
set low $base

# DECODE
# MODE1 and MODE0 into the mode lines, in the three lowest rows: mode01 (01, first
# integrator alone), mode10 (10, second alone), loop (00 or 11, the filter closed) and their
# complements.
set decode {
    {{x1 x2 x3} {MODE1 3 MODE0 4 mode1_b 5 mode0_b 2 mode01 6}}
    {{x4 x7} {mode1_b 3 MODE0 4 mode10 5 mode10_b 6}}
    {{x5 x6} {mode01 3 mode10 4 loop 5 loop_b 6}}
}
foreach row $decode {
    lassign $row cells nets
    draw_row $base $cells $nets
    set base [expr {$base + $row_pitch}]
}

# GATING AND DRIVERS
# One row for each switch-control pair: its gating gate (a phase or IRST on input A, the mode
# line on B), then its driver, so each driver sits at the start of the lines it drives, which
# leave on the right toward the array's clock pins (the select lines toward the mux). Every
# driver stands at the same x, so lines from equal drivers leave along equal metal3 (the true
# line from the last column, its complement from the one before, one column pitch longer).
# Matched groups: the early lines K1E, K2E, L1E, L2E (ck_drive1 each, the VG-plate switches,
# whose opening sets the charge each capacitor keeps); L1, N1, T1 and K2 (ck_drive3, the
# largest loads); K1, L2 and the selects (ck_drive2); RA and RB (ck_drive1, the reset switches).
# Nets: A and the driver's middle node share a level, as B and the pass node do; they never
# overlap along the row.
# The gating gates' inputs are written here from the schematic, A then B; LVS checks them.
set slices {
    {RB   x32 x19 IRST    mode01}
    {RA   x31 x18 IRST    mode10}
    {SEL1 x33 x20 mode1_b MODE0}
    {SEL2 x34 -   -       -}
    {K2   x22 x9  P2      VDD}
    {L2   x26 x13 P2      loop_b}
    {K1   x21 x8  P1      VDD}
    {L1   x25 x12 P1      loop}
    {N1   x29 x16 P1      mode10_b}
    {T1   x30 x17 P1      mode10}
    {K2E  x24 x11 P2E     VDD}
    {L2E  x28 x15 P2E     loop_b}
    {K1E  x23 x10 P1E     VDD}
    {L1E  x27 x14 P1E     loop}
}
foreach slice $slices {
    lassign $slice line driver gate a b
    lassign [instance_pins $driver] in out out_b
    if {$out ne $line} { error "modectl: $driver drives $out, not $line" }
    set nets [list $in 5 ${driver}_middle 3 ${driver}_pass 4 $out_b 8 $out 1]
    if {$gate eq "-"} {
        set cells [list - $driver]
    } else {
        set cells [list [list $gate [list $a $b]] $driver]
        lappend nets $a 3
        # an input on VDD is tied to the n ring inside its column
        if {$b ne "VDD"} { lappend nets $b 4 }
    }
    draw_row $base $cells $nets
    set base [expr {$base + $row_pitch}]
}
set top [expr {$base - $row_pitch + $n_ring_top + 0.6}]

# Tracks from their lowest to their highest reach.
dict for {name ys} $track_points {
    set x [dict get $track_x $name]
    riser $name $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# SUPPLIES
# The metal2 straps right of the rows join every ring; VDD and VSS are labelled at their tops.
riser VSS $vss_x $low $top
riser VDD $vdd_x $low $top
port_label VSS m2 [expr {$vss_x - 0.14}] [expr {$top - 1.0}] [expr {$vss_x + 0.14}] $top
port_label VDD m2 [expr {$vdd_x - 0.14}] [expr {$top - 1.0}] [expr {$vdd_x + 0.14}] $top

# CHECK
# Two nets' metal2 closer than the rule's 0.14 um would short or fail the check: stop here.
set count [llength $metal2]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal2 $i] net x0 y0 x1 y1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal2 $j] other u0 v0 u1 v1
        if {$net eq $other} { continue }
        if {$u0 < $x1 + 0.14 && $x0 < $u1 + 0.14 && $v0 < $y1 + 0.14 && $y0 < $v1 + 0.14} {
            error "modectl: metal2 of $net ($x0 $y0 $x1 $y1) meets $other ($u0 $v0 $u1 $v1)"
        }
    }
}

check_and_write modectl $gds
puts "modectl: $device_count devices, written $gds"
quit -noprompt
