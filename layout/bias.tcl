# Run from the checkout's top by make layout, in Magic with the sky130A rc file.
# The bias of cells/bias.sch: the kit's generators draw the diode transistor and the resistor,
# this script places them, draws the tap rings and straps, and wires them by hand.

set netlist build/netlist/bias.spice
set gds build/layout/bias.gds

# SCHEMATIC
source layout/draw.tcl
set sizes [read_sizes $netlist bias]

# DRAWING
# The shared procedures of layout/draw.tcl: grid, rectangles, via stacks, ports, the kit's
# transistors in rows, diffusion columns, gate straps and tap rings.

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
# with both heads on VSS, in a VSS tap ring (striped_resistor), the cell's only p tap; MB's ring
# above taps its n-well.
set ri_x [expr {$vbp_x + 7.0}]
set ri_y $row_y
lassign [striped_resistor RI $ri_x $ri_y] ri_half head ring_half
set ri_bottom [expr {$ri_y - $ri_half - 2.5}]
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

check_and_write bias $gds
puts "bias: written $gds"
quit -noprompt
