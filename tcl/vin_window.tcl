# Figures of the VIN window deck (benches/vin_window.sp): the share of each block's VIN step that
# C1 holds at the end of P2, by the step's time about CLK's rise, and the window they give.
# Usage: tclsh tcl/vin_window.tcl, in the run folder $SIGNOFF_DIR (or the folder given as argument).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kulna::vin_window {
    namespace import ::kulna::measure::*
    variable period 500e-9
    # V1 read 2 ns before each rise; block b steps VIN on clock 3 + 3b
    variable first_read 248e-9
    variable first_block 3
    variable offsets {-40 -20 -10 -6 -4 -2 0 2 4 6 10 20}
    # a share this close to 1 or 0 counts as the new level taken whole, or the old kept
    variable whole 0.001
}

# The share of each block's step, from reads of V1 once a clock from clock 0:
# (step on the block's clock - step on the old level) / (step on the new level - the old).
proc ::kulna::vin_window::shares {reads} {
    variable first_block
    variable offsets
    set result {}
    foreach offset $offsets {
        set clock [expr {$first_block + 3 * [llength $result]}]
        if {$clock + 3 >= [llength $reads]} {
            error "vin_window: the run ends before the block at $offset ns"
        }
        set r [lrange $reads $clock [expr {$clock + 3}]]
        set step [expr {[lindex $r 1] - [lindex $r 0]}]
        set new [expr {[lindex $r 2] - [lindex $r 1]}]
        set old [expr {[lindex $r 3] - [lindex $r 2]}]
        if {abs($new - $old) < 1e-4} {
            error "vin_window: the block at $offset ns shows no step of VIN"
        }
        lappend result [expr {($step - $old) / ($new - $old)}]
    }
    return $result
}

# The window from the shares: the latest offset at or before which every step was taken whole,
# and the earliest from which every step left the old level whole. Returns {before after}.
proc ::kulna::vin_window::window {shares} {
    variable offsets
    variable whole
    set before ""
    foreach offset $offsets share $shares {
        if {$share < 1.0 - $whole} { break }
        set before $offset
    }
    set after ""
    foreach offset [lreverse $offsets] share [lreverse $shares] {
        if {$share > $whole} { break }
        set after $offset
    }
    if {$before eq "" || $after eq ""} {
        error "vin_window: no offset took the new level whole, or none kept the old"
    }
    list $before $after
}

proc ::kulna::vin_window::run {folder} {
    variable period
    variable first_read
    set table [read_table [file join $folder vin_window.txt]]
    set times [::kulna::measure::column $table time]
    set count [expr {int(([lindex $times end] - $first_read) / $period) + 1}]
    set reads [sample $times [::kulna::measure::column $table v(xdut.v1)] [instants $first_read $period $count]]
    set shares [shares $reads]
    variable offsets
    foreach offset $offsets share $shares {
        set name [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        puts [format "share_%s_ns = %.5f" $name $share]
    }
    lassign [window $shares] before after
    puts "taken_whole_ns = $before"
    puts "kept_whole_ns = $after"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    if {[catch {::kulna::vin_window::run $folder} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
