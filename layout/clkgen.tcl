# Run from the checkout's top by make layout, in Magic with the sky130A rc file.
# The clock generator of cells/clkgen.sch: the kit's generator draws every transistor, this script
# places them in two mirrored rows, draws the tap rings and wires them by hand.

set netlist build/netlist/clkgen.spice
set gds build/layout/clkgen.gds
source layout/draw.tcl

# SCHEMATIC
# Each subcircuit's ports and devices (terminals, model, W, L, nf) and clkgen's instances, read
# from the schematic netlist; continuation lines are joined first.
set stream [open $netlist]
set text [string map [list "\n+" " "] [read $stream]]
close $stream
set ports {}
set devices {}
set current ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        .subckt {
            set current [lindex $words 1]
            dict set ports $current [lrange $words 2 end]
        }
        .ends { set current "" }
        XM* {
            set device [dict create terminals [lrange $words 1 4] model [string map {sky130_fd_pr__ ""} [lindex $words 5]]]
            foreach key {W L nf} {
                if {![regexp "\\m$key=(\[0-9.\]+)" $line -> value]} { error "clkgen: [lindex $words 0] of $current has no $key" }
                dict set device $key $value
            }
            if {[dict get $device nf] != 1} { error "clkgen: [lindex $words 0] of $current has [dict get $device nf] fingers, not one" }
            dict set devices $current [string range [lindex $words 0] 1 end] $device
        }
    }
}
set instances [read_instances $netlist clkgen]

# Each subcircuit's columns from the left: the pfet above the nfet, each given with the nets on its
# left and right diffusion columns ("-" where a column has one device). Rails sit on the left
# where there is one, so each output faces the next stage. The NOR's A column has its output on
# the nfet's left and the pfets' stack node on the right, so no column carries two nets on one
# side. The phase driver: IN to the pass node and IN to the middle node side by side (their gates
# share one riser), the middle node to OUT_B, then the always-on gate from the pass node to OUT,
# its pfet and its nfet in columns of their own.
set template {
    ck_input_inv    {{M1 VDD Y M2 VSS Y}}
    ck_delay_long   {{M1 VDD Y M2 VSS Y}}
    ck_delay_short  {{M1 VDD Y M2 VSS Y}}
    ck_nor2_slow    {{M1 VDD stack M3 Y VSS} {M2 stack Y M4 VSS Y}}
    ck_phase_driver {{M5 VDD pass M6 VSS pass} {M1 VDD middle M2 VSS middle} {M3 VDD OUT_B M4 VSS OUT_B}
                     {M7 pass OUT - - -} {- - - M8 pass OUT}}
}

# PATHS
# What must match, and why: P1 against P2 and P1E against P2E, because the non-overlap each way and
# the early-to-late fall of each phase come from its own path's NOR and delay chain, and each
# integrator's switches take their timing from their own phase; and each phase against its
# complement, so that each switch's nfet and pfet turn together and their opposite charges
# partly cancel. Path 1 (P1E, P1) sits above the centre line and path 2 (P2E, P2) is its mirror
# image below, so each phase and its partner see the same devices, wires and neighbours: the
# input inverter, the NOR latch,
# three long and two short delay inverters, the late phase's driver, then the early phase's driver
# at the edge where the clock lines leave. The early phase's driver reads the third inverter.
set roles {inv nor d1 d2 d3 d4 d5 late early}
dict set paths 1 [dict create inv x1 nor x3 d1 x5 d2 x6 d3 x7 d4 x8 d5 x9 late x16 early x15]
dict set paths -1 [dict create inv x2 nor x4 d1 x10 d2 x11 d3 x12 d4 x13 d5 x14 late x18 early x17]

# A net of an instance's subcircuit as clkgen names it (internal nets as INSTANCE/NET).
proc net_of {instance local} {
    set words [dict get $::instances $instance]
    set subcircuit [lindex $words end]
    set index [lsearch -exact [dict get $::ports $subcircuit] $local]
    if {$index < 0} { return $instance/$local }
    return [lindex $words $index]
}
proc subcircuit_of {instance} { return [lindex [dict get $::instances $instance] end] }

# Columns of every instance, with each device's gate checked against the netlist and every device
# placed once.
dict for {side path} $paths {
    dict for {role instance} $path {
        set subcircuit [subcircuit_of $instance]
        set used {}
        set columns {}
        foreach column [dict get $template $subcircuit] {
            set entry {}
            foreach {name left right} $column kind {p n} {
                if {$name eq "-"} { continue }
                set device [dict get $devices $subcircuit $name]
                lassign [dict get $device terminals] drain gate source body
                if {[lsort [list $drain $source]] ne [lsort [list $left $right]]} {
                    error "clkgen: $name of $subcircuit joins $drain and $source, not $left and $right"
                }
                if {[string index [dict get $device model] 0] ne $kind} { error "clkgen: $name of $subcircuit is no ${kind}fet" }
                dict set entry $kind [dict merge $device [dict create name $name \
                    left [net_of $instance $left] right [net_of $instance $right] gate [net_of $instance $gate]]]
                lappend used $name
            }
            lappend columns $entry
        }
        if {[lsort $used] ne [lsort [dict keys [dict get $devices $subcircuit]]]} { error "clkgen: $subcircuit's columns miss a device" }
        dict set cells $side $role $columns
    }
}

# The signal's way, checked: each stage's input is the output of the stage before it, the early
# driver reads the third delay inverter, and each NOR's second input is the other path's late phase.
proc pin_net {side role column terminal} {
    set entry [lindex [dict get $::cells $side $role] [expr {$column - 1}]]
    set device [expr {[dict exists $entry n] ? [dict get $entry n] : [dict get $entry p]}]
    if {$terminal eq "g"} { return [dict get $device gate] }
    set key [dict get {l left r right} $terminal]
    if {[dict exists $entry n] && [dict get $entry n $key] ni {VDD VSS}} { return [dict get $entry n $key] }
    return [dict get $entry p $key]
}
foreach side {1 -1} {
    foreach {from to} {inv nor nor d1 d1 d2 d2 d3 d3 d4 d4 d5 d5 late d3 early} {
        set out [pin_net $side $from [llength [dict get $cells $side $from]] r]
        if {$out ne [pin_net $side $to 1 g]} { error "clkgen: $to of path $side does not follow $from" }
    }
    if {[pin_net $side nor 2 g] ne [pin_net [expr {-$side}] late 4 r]} { error "clkgen: the NOR of path $side misses the other late phase" }
}
if {[pin_net 1 inv 1 g] ne "CLK" || [pin_net -1 inv 1 g] ne [pin_net 1 inv 1 r]} { error "clkgen: the input inverters are not in series from CLK" }

# FLOOR PLAN
# Heights are distances out from the centre line (y = side x u). From the centre out: the VSS
# rail; the nfet row in a p tap ring; the narrow gap between the rings; the pfet row in its n-well
# and n tap ring; then the four clock lines. Every gate faces the gap, every source the ring side
# away from it. The four signal tracks A to D run over the gap and the rings' near sides, between
# the nfets' and the pfets' gate pads, so the risers that join the rows stay short: their
# capacitance adds to the delay inverters' small loads, which set the phases' timing.
set u [dict create p_ring_in 1.0 n_diff 2.0 A 3.12 C 3.87 p_ring_out 4.0 B 4.62 n_ring_in 4.9 D 5.37 \
    p_diff 6.3 n_ring_out 8.2 E 9.4 EB 10.2 L 11.0 LB 11.8]
proc y {side key} { return [expr {$side * [dict get $::u $key]}] }

# Diffusion columns sit l/2 + 0.145 um from the gate's centre; a column's riser stands at least
# 0.75 um from it, clear of the gate's riser and its via pads.
proc offset {device} { return [expr {[dict get $device L] / 2.0 + 0.145}] }
proc reach {entry} {
    set reach 0.75
    foreach kind {p n} { if {[dict exists $entry $kind]} { set reach [expr {max($reach, [offset [dict get $entry $kind]])}] } }
    return $reach
}

# DRAWING
# The shared procedures of layout/draw.tcl: grid, rectangles and ports.
proc via {layer x y} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $layer]
    set above [dict get {via1 m2 via2 m3 via3 m4} $layer]
    draw_square $below $x $y 0.21
    draw_square $above $x $y [expr {$layer eq "via3" ? 0.24 : 0.21}]
    draw_square $layer $x $y [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
}

# One transistor of the kit's generator with its gate's centre at x, its diffusion from u0 outward
# by W, and its gate contact on the side facing the gap. The generator's box reaches 0.44 um (nfet)
# or 0.5 um (pfet) past the diffusion on the contact's side and 0.13 or 0.31 um on the other.
proc transistor {instance device side x u0} {
    set kind [string index [dict get $device model] 0]
    set w [dict get $device W]
    set toward [expr {$kind eq "n" ? $side : -$side}]
    set name ${instance}_[dict get $device name]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[dict get $device model] $name w $w l [dict get $device L] nf 1 guard 0 \
        topc [expr {$toward > 0}] botc [expr {$toward < 0}]
    select cell $name
    lassign [box values] llx lly urx ury
    set y0 [expr {min($side * $u0, $side * ($u0 + $w))}]
    set margin [dict get [expr {$toward < 0 ? {n 0.44 p 0.5} : {n 0.13 p 0.31}}] $kind]
    move to [on_grid [expr {$x - ($urx - $llx) / 400.0}]]um [on_grid [expr {$y0 - $margin}]]um
    select clear
}

drc off
load clkgen
box 0 0 0 0

set terminals {}
dict for {side path} $paths {
    set x 0.0
    set previous 0.0
    foreach role $roles {
        set instance [dict get $path $role]
        set index 0
        foreach entry [dict get $cells $side $role] {
            incr index
            set reach [reach $entry]
            set x [expr {$previous == 0.0 ? 0.0 : $x + $previous + $reach + 0.75}]
            set previous $reach
            dict set places $side $role $index [dict create x $x reach $reach]
            foreach kind {p n} {
                if {![dict exists $entry $kind]} { continue }
                set device [dict get $entry $kind]
                set w [dict get $device W]
                set base [dict get $u [expr {$kind eq "n" ? "n_diff" : "p_diff"}]]
                transistor $instance $device $side $x $base
                # gate contact out to a via pad 0.7 to 0.75 um past the diffusion, in the gap, at
                # least as wide as the kit's contact
                set half [expr {max(0.2, [dict get $device L] / 2.0 - 0.02)}]
                if {$kind eq "n"} {
                    set edge [expr {$base + $w}]
                    set gate_u [expr {$edge + 0.7}]
                    draw_rect m1 [expr {$x - $half}] [expr {$side * ($edge + 0.16)}] [expr {$x + $half}] [expr {$side * ($edge + 0.91)}]
                } else {
                    set gate_u [expr {$base - 0.75}]
                    draw_rect m1 [expr {$x - $half}] [expr {$side * ($base - 0.205)}] [expr {$x + $half}] [expr {$side * ($base - 0.96)}]
                }
                via via1 $x [expr {$side * $gate_u}]
                dict set places $side $role $index gate_$kind $gate_u
                # diffusion columns: a rail's source runs in metal1 to its ring's far side; any
                # other net goes up a via to a metal2 jog and out to its riser
                set middle [expr {$side * ($base + $w / 2.0)}]
                foreach key {left right} sign {-1 1} {
                    set column [expr {$x + $sign * [offset $device]}]
                    set net [dict get $device $key]
                    if {$net in {VDD VSS}} {
                        set rail [expr {$kind eq "n" ? [y $side p_ring_in] : [y $side n_ring_out]}]
                        draw_rect m1 [expr {$column - 0.115}] $middle [expr {$column + 0.115}] $rail
                        continue
                    }
                    set riser [expr {$x + $sign * $reach}]
                    column_via $column $middle
                    draw_rect m2 [expr {$column - $sign * 0.13}] [expr {$middle - 0.2}] [expr {$riser + $sign * 0.15}] [expr {$middle + 0.2}]
                    dict lappend terminals "$side $role.$index.[string index $key 0]" [expr {$base + $w / 2.0}]
                }
            }
        }
    }
    dict set extent $side [expr {$x + $previous}]
}
if {[dict get $extent 1] != [dict get $extent -1]} { error "clkgen: the two paths differ in length" }
set right [dict get $extent 1]

# WIRING
# Track segments of each path, as ROLE.COLUMN.TERMINAL (l and r diffusion risers, g the gate's
# riser): metal2 risers stand in each column and meet the metal3 tracks by via. Track A carries
# each stage to the next; B the NOR's stack node and each driver's pass node; C the other path's
# late phase into the NOR; D the input inverter's output and the long jump from the third delay
# inverter to the early driver, with B between it and the long track C. Both paths use the same
# segments, so each node of path 1 has the wiring of its partner in path 2.
set segments {
    D {inv.1.r nor.1.g}
    B {nor.1.r nor.2.l}
    A {nor.1.l nor.2.r d1.1.g}
    A {d1.1.r d2.1.g}
    A {d2.1.r d3.1.g}
    A {d3.1.r d4.1.g}
    A {d4.1.r d5.1.g}
    A {d5.1.r late.1.g}
    D {d3.1.r early.1.g}
    B {late.1.r late.4.l late.5.l}
    A {late.2.r late.3.g}
    B {early.1.r early.4.l early.5.l}
    A {early.2.r early.3.g}
}
# The clock lines: each driver's OUT_B and OUT run on two tracks of equal length from the driver's
# OUT_B column to the edge, so a phase and its complement carry the same wire.
set lines {EB {early.3.r} E {early.4.r early.5.r} LB {late.3.r} L {late.4.r late.5.r}}

proc pin_x {side pin} {
    lassign [split $pin .] role column terminal
    set place [dict get $::places $side $role $column]
    set x [dict get $place x]
    return [dict get [dict create l [expr {$x - [dict get $place reach]}] g $x r [expr {$x + [dict get $place reach]}]] $terminal]
}
# Each riser's track heights are collected first; risers are drawn once every track is known.
proc track {side key pins from to} {
    set net [pin_net $side {*}[split [lindex $pins 0] .]]
    foreach pin $pins {
        if {[pin_net $side {*}[split $pin .]] ne $net} { error "clkgen: $pin of path $side is not on $net" }
        dict lappend ::reaches "$side $pin" [dict get $::u $key]
        via via2 [pin_x $side $pin] [y $side $key]
    }
    draw_rect m3 [expr {$from - 0.21}] [expr {[y $side $key] - 0.2}] [expr {$to + 0.21}] [expr {[y $side $key] + 0.2}]
    return $net
}
proc span {side pins} {
    set xs {}
    foreach pin $pins { lappend xs [pin_x $side $pin] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

set reaches {}
set edge [expr {$right + 4.0}]
set feedback [dict create 1 [expr {$right + 1.5}] -1 [expr {$right + 2.5}]]
foreach side {1 -1} {
    foreach {key pins} $segments { track $side $key $pins {*}[span $side $pins] }
    foreach {key pins} $lines {
        set from [lindex [span $side [dict get $lines [string index $key 0]B]] 0]
        set net [track $side $key $pins $from $edge]
        port_label $net m3 [expr {$edge - 1.0}] [expr {[y $side $key] - 0.2}] $edge [expr {[y $side $key] + 0.2}]
    }
    # The late phase back into the other path's NOR: a metal4 riser just past the rings, then
    # track C. The two risers stand 1 um apart; with clock_b's drop below, they are the only
    # wires that differ between the paths.
    set x [dict get $feedback $side]
    set other [expr {-$side}]
    via via3 $x [y $side L]
    draw_rect m4 [expr {$x - 0.24}] [y $side L] [expr {$x + 0.24}] [y $other C]
    via via3 $x [y $other C]
    track $other C {nor.2.g} [pin_x $other nor.2.g] $x
}
# CLK enters on the left, on path 1's track A; clock_b drops from path 1's track D to path 2's
# track C in metal4 at the input inverter's output riser, and runs back to path 2's inverter.
set left -4.0
track 1 A {inv.1.g} $left [pin_x 1 inv.1.g]
port_label CLK m3 $left [expr {[y 1 A] - 0.2}] [expr {$left + 1.0}] [expr {[y 1 A] + 0.2}]
set x [pin_x 1 inv.1.r]
via via3 $x [y 1 D]
draw_rect m4 [expr {$x - 0.24}] [y 1 D] [expr {$x + 0.24}] [y -1 C]
via via3 $x [y -1 C]
track -1 C {inv.1.g} [pin_x -1 inv.1.g] $x

# RISERS
# Each diffusion riser from its transistors to its tracks; each gate riser from the nfet's gate
# pad to the pfet's and to its tracks. The always-on gate's pfet takes VSS from the p ring below
# it and its nfet VDD from the n ring above it.
foreach side {1 -1} {
    dict for {role columns} [dict get $places $side] {
        dict for {index place} $columns {
            set entry [lindex [dict get $cells $side $role] [expr {$index - 1}]]
            set heights {}
            foreach kind {p n} { if {[dict exists $place gate_$kind]} { lappend heights [dict get $place gate_$kind] } }
            set gate [pin_net $side $role $index g]
            # a column whose gate is its left neighbour's joins that one's pads in metal1
            if {$index > 1 && $gate eq [pin_net $side $role [expr {$index - 1}] g]} {
                set neighbour [dict get $columns [expr {$index - 1}]]
                foreach kind {p n} {
                    set height [expr {$side * [dict get $place gate_$kind]}]
                    draw_rect m1 [dict get $neighbour x] [expr {$height - 0.2}] [dict get $place x] [expr {$height + 0.2}]
                }
                set heights {}
            }
            if {$gate eq "VSS"} { lappend heights [dict get $u p_ring_out]; via via1 [dict get $place x] [y $side p_ring_out] }
            if {$gate eq "VDD"} { lappend heights [dict get $u n_ring_in]; via via1 [dict get $place x] [y $side n_ring_in] }
            foreach terminal {g l r} {
                set pin $role.$index.$terminal
                set points [expr {[dict exists $reaches "$side $pin"] ? [dict get $reaches "$side $pin"] : {}}]
                if {$terminal eq "g"} {
                    set points [concat $points $heights]
                } elseif {[dict exists $terminals "$side $pin"]} {
                    set points [concat $points [dict get $terminals "$side $pin"]]
                }
                if {[llength $points] < 2} { continue }
                set x [pin_x $side $pin]
                draw_rect m2 [expr {$x - 0.15}] [expr {$side * [tcl::mathfunc::min {*}$points]}] \
                    [expr {$x + 0.15}] [expr {$side * [tcl::mathfunc::max {*}$points]}]
            }
        }
    }
}

# TAPS AND RAILS
# Each path's nfets sit in a p tap ring whose near side is the VSS rail on the centre line; the two
# p rings are the cell's only substrate taps, and each ties its own path's nfet bodies. Each path's
# pfets sit in an n-well closed by an n tap ring, the body tie of that path's pfets, whose far side
# is a VDD rail. The two VDD rails meet through a metal2 strap on the left edge.
set ring_left -1.8
set ring_right [expr {$right + 0.8}]
foreach side {1 -1} {
    tap_ring p $ring_left [expr {min([y $side p_ring_in], [y $side p_ring_out])}] $ring_right [expr {max([y $side p_ring_in], [y $side p_ring_out])}]
    tap_ring n $ring_left [expr {min([y $side n_ring_in], [y $side n_ring_out])}] $ring_right [expr {max([y $side n_ring_in], [y $side n_ring_out])}]
    # the kit's ring puts metal1 on 90 % of each side; the gap side's metal1 is run to full length
    # for the always-on gates' ties in the last columns
    foreach key {p_ring_out n_ring_in} {
        draw_rect m1 [expr {$ring_left + 0.515}] [expr {[y $side $key] - 0.115}] [expr {$ring_right - 0.515}] [expr {[y $side $key] + 0.115}]
    }
    draw_rect m1 [expr {$ring_left - 1.5}] [expr {[y $side n_ring_out] - 0.3}] [expr {$ring_right - 0.515}] [expr {[y $side n_ring_out] + 0.3}]
    via via1 [expr {$ring_left - 1.2}] [y $side n_ring_out]
}
draw_rect m2 [expr {$ring_left - 1.35}] [y -1 n_ring_out] [expr {$ring_left - 1.05}] [y 1 n_ring_out]
port_label VDD m1 [expr {$ring_left - 1.5}] [expr {[y 1 n_ring_out] - 0.3}] [expr {$ring_left + 0.5}] [expr {[y 1 n_ring_out] + 0.3}]
port_label VSS m1 [expr {$ring_left + 0.515}] [y -1 p_ring_in] [expr {$ring_right - 0.515}] [y 1 p_ring_in]

check_and_write clkgen $gds
puts "clkgen: written $gds, [expr {$right - $ring_left + 5.0}] um wide"
quit -noprompt
