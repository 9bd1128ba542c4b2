package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl vin_window.tcl]

# Reads of V1 once a clock for the fourteen blocks: each block's step takes the given share of
# +25 mV on the new level against -25 mV on the old, with 0.2 mV a clock of offset, and each
# VIN edge adds 0.05 mV (up) or takes it away (down) in the clock its time falls in.
proc reads_of {shares} {
    set steps {-0.025 -0.025 -0.025}
    foreach share $shares offset $::kulna::vin_window::offsets {
        set up [expr {$offset > -2 ? 0.00005 : 0.0}]
        set ahead [expr {$offset > -2 ? 0.0 : 0.00005}]
        # the edge ahead of the first read falls in the clock before: the last old-level clock
        lset steps end [expr {[lindex $steps end] + $ahead}]
        lappend steps [expr {-0.025 + 0.05 * $share + $up}] [expr {0.025 - 0.00005}] -0.025 -0.025
    }
    set level 0.6
    set reads {}
    foreach step $steps {
        lappend reads $level
        set level [expr {$level + $step + 0.0002}]
    }
    lappend reads $level
    return $reads
}

set measured {1 1 1 0.9995 0.98 0.9 0.8 0.6 0.3 0.05 0.0004 0 0 0}

test shares-1 {each block's share comes back from the reads, offset and coupling and all} -body {
    lassign [::kulna::vin_window::shares [reads_of $measured]] shares coupling
    list [lmap share $shares {format %.4f $share}] [format %.4f $coupling]
} -result {{1.0000 1.0000 1.0000 0.9995 0.9800 0.9000 0.8000 0.6000 0.3000 0.0500 0.0004 0.0000 0.0000 0.0000} 0.0010}

test shares-2 {a run that ends early fails} -body {
    ::kulna::vin_window::shares [lrange [reads_of $measured] 0 40]
} -returnCodes error -match glob -result {*ends before the block at 4 ns*}

test window-1 {the latest offset taken whole and the earliest from which the old level is kept} -body {
    ::kulna::vin_window::window $measured
} -result {-20 6}

test window-2 {no offset taken whole fails} -body {
    ::kulna::vin_window::window {0.99 0.99 0.99 0.9 0.9 0.5 0.5 0.5 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*no offset took the new level whole*}

cleanupTests
