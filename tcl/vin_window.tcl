# Figures of the VIN window deck (benches/vin_window.sp): the share of each block's VIN step that
# C1 holds at the end of P2, by the step's time about CLK's rise, and the window they give.
# Usage: tclsh tcl/vin_window.tcl, in the run folder $SIGNOFF_DIR (or the folder given as argument).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kulna::vin_window {
    namespace import ::kulna::measure::*
    variable period 500e-9
    # V1 read 2 ns before each rise; block b steps VIN on clock 3 + 4b
    variable first_read 248e-9
    variable read_ahead 2
    variable first_block 3
    variable offsets {-160 -80 -40 -20 -10 -5 -3 0 2 4 6 8 10 20}
    # a share this close to 1 or 0 counts as the new level taken whole, or the old kept
    variable whole 0.001
}

# The share of each block's step, from reads of V1 once a clock from clock 0. Each VIN edge also
# moves V1 through VIN's coupling onto VG1, in whichever clock's reads it falls: the step up
# falls in the block's clock when it comes after that clock's first read, and the step down
# always in the next. The last block (20 ns after the rise, the old level kept) gives that
# coupling, and each share is
#   (step on the block's clock - coupling if the edge falls in it - step on the old level)
#   / (step on the new level + coupling - step on the old level).
proc ::kulna::vin_window::shares {reads} {
    variable first_block
    variable offsets
    variable read_ahead
    set steps {}
    foreach offset $offsets {
        set clock [expr {$first_block + 4 * [llength $steps]}]
        if {$clock + 3 >= [llength $reads]} {
            error "vin_window: the run ends before the block at $offset ns"
        }
        set r [lrange $reads $clock [expr {$clock + 3}]]
        lappend steps [list [expr {[lindex $r 1] - [lindex $r 0]}] [expr {[lindex $r 2] - [lindex $r 1]}] \
            [expr {[lindex $r 3] - [lindex $r 2]}]]
    }
    lassign [lindex $steps end] step new old
    set coupling [expr {$step - $old}]
    set result {}
    foreach offset $offsets triple $steps {
        lassign $triple step new old
        set own [expr {$offset > -$read_ahead ? $coupling : 0.0}]
        set span [expr {$new + $coupling - $old}]
        if {abs($span) < 1e-4} {
            error "vin_window: the block at $offset ns shows no step of VIN"
        }
        lappend result [expr {($step - $own - $old) / $span}]
    }
    list $result [expr {$coupling / ([lindex $steps end 1] + $coupling - [lindex $steps end 2])}]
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
    variable offsets
    set table [read_table [file join $folder vin_window.txt]]
    set times [::kulna::measure::column $table time]
    set count [expr {int(([lindex $times end] - $first_read) / $period) + 1}]
    set reads [sample $times [::kulna::measure::column $table v(xdut.v1)] [instants $first_read $period $count]]
    lassign [shares $reads] shares coupling
    foreach offset $offsets share $shares {
        set name [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        puts [format "share_%s_ns = %.5f" $name $share]
    }
    puts [format "coupling_share = %.5f" $coupling]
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
