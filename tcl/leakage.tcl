# Figures of the leakage deck (benches/leakage.sp, review item W1): with the clock stopped, each
# held output's drift, and the current that flows into each virtual ground on its own.
# Usage: tclsh tcl/leakage.tcl ?-dir FOLDER? -stop SECONDS, in the run folder $SIGNOFF_DIR.
#
# Each output's drift over a window is the least-squares slope of its samples there. In window A
# no bench current flows; in B a known current flows into VG1 and in C into VG2. The drift each
# known current adds gives the matrix M (V/s per A) from the currents into VG1 and VG2 to the
# drifts of V1 and VOUT, and the currents that flow in window A on their own solve
#   drift_A = M i.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kulna::leakage {
    namespace import ::kulna::measure::*
    # windows after the stop, in seconds, and the deck's known current
    variable windows {a {5e-6 20e-6} b {22e-6 37e-6} c {39e-6 54e-6}}
    variable meter 1e-9
    variable spacing 50e-9
}

# Drift of each column in one window, from samples every $spacing.
proc ::kulna::leakage::drifts {table names from to} {
    variable spacing
    set count [expr {int(round(($to - $from) / $spacing)) + 1}]
    set at [instants $from $spacing $count]
    set times [column $table time]
    set found {}
    foreach name $names {
        lappend found [slope $at [sample $times [column $table $name] $at]]
    }
    return $found
}

# The currents {i1 i2} into VG1 and VG2 and the matrix, from the drifts {v1 vout} of the three
# windows.
proc ::kulna::leakage::solve {a b c} {
    variable meter
    lassign $a a1 a2
    lassign $b b1 b2
    lassign $c c1 c2
    set m11 [expr {($b1 - $a1) / $meter}]
    set m21 [expr {($b2 - $a2) / $meter}]
    set m12 [expr {($c1 - $a1) / $meter}]
    set m22 [expr {($c2 - $a2) / $meter}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    if {$det == 0.0} {
        error "leakage: the known currents moved the drifts in no independent way"
    }
    set i1 [expr {($m22 * $a1 - $m12 * $a2) / $det}]
    set i2 [expr {($m11 * $a2 - $m21 * $a1) / $det}]
    return [list $i1 $i2 [list $m11 $m12 $m21 $m22]]
}

proc ::kulna::leakage::run {options} {
    variable windows
    if {![dict exists $options -stop]} {
        error "leakage: option -stop is missing"
    }
    set stop [dict get $options -stop]
    set folder [expr {[dict exists $options -dir] ? [dict get $options -dir] : $::env(SIGNOFF_DIR)}]
    set table [read_table [file join $folder leakage.txt]]
    set names {v(v1) v(vout)}
    set found {}
    foreach key {a b c} {
        lassign [dict get $windows $key] from to
        dict set found $key [drifts $table $names [expr {$stop + $from}] [expr {$stop + $to}]]
    }
    lassign [solve [dict get $found a] [dict get $found b] [dict get $found c]] i1 i2 matrix
    lassign [dict get $found a] d1 d2
    lassign $matrix m11 m12 m21 m22
    set held [lindex [sample [column $table time] [column $table v(v1)] [list [expr {$stop + 5e-6}]]] 0]
    set out [lindex [sample [column $table time] [column $table v(vout)] [list [expr {$stop + 5e-6}]]] 0]
    puts [format "v1_v = %.6g" $held]
    puts [format "vout_v = %.6g" $out]
    # uV/us is V/s
    puts [format "v1_drift_uv_per_us = %.6g" $d1]
    puts [format "vout_drift_uv_per_us = %.6g" $d2]
    puts [format "i_vg1_pa = %.6g" [expr {1e12 * $i1}]]
    puts [format "i_vg2_pa = %.6g" [expr {1e12 * $i2}]]
    # each known current's own drift, as the capacitance it charges (pF)
    puts [format "c_vg1_v1_pf = %.6g" [expr {-1e12 / $m11}]]
    puts [format "c_vg2_vout_pf = %.6g" [expr {-1e12 / $m22}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh tcl/leakage.tcl ?-dir FOLDER? -stop SECONDS"
        exit 2
    }
    if {[catch {::kulna::leakage::run $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
