package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl noise.tcl]

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

# The plan's starting set, in units.
set start [dict create 1 4 2 4 3 4 4 4 A 16 B 36]

proc gain_db {counts frequency} {
    set entry [dict get [::kulna::noise::entries $counts] input]
    expr {10.0 * log10([::kulna::noise::transfer $counts $frequency {*}$entry])}
}

test transfer-1 {the input's transfer is the filter: 0 dB at DC, -2.97 dB at 50 kHz} -body {
    list [format %.3f [gain_db $start 0.0]] [format %.2f [gain_db $start 50e3]]
} -result {0.000 -2.97}

test transfer-2 {selectivity of the starting set, worked from H(z) by hand, is 15.82 dB} -body {
    format %.2f [expr {[gain_db $start 15.625e3] - [gain_db $start 125e3]}]
} -result 15.82

test transfer-3 {C3's kT/C reaches VOUT as C1's does, for equal counts} -body {
    set entries [::kulna::noise::entries $start]
    near [::kulna::noise::transfer $start 10e3 {*}[dict get $entries c1]] \
        [::kulna::noise::transfer $start 10e3 {*}[dict get $entries c3]] 1e-12
} -result 1

test transfer-4 {A1's output noise reaches VOUT at DC as worked by hand} -body {
    # beta1 = 20/28; at DC q1 = (20 - 16 x 20/28) n = 8.5714 n and V2 = C2 q1 / (C2 C3) = 2.1429 n.
    set entry [dict get [::kulna::noise::entries $start] a1]
    format %.3f [expr {sqrt([::kulna::noise::transfer $start 0.0 {*}$entry])}]
} -result 2.143

test transfer-5 {A2's hold-phase noise on V1 reaches VOUT at DC as (CA + C4) / C3} -body {
    # q1 = (CA + C4) m, and at DC V2 = C2 q1 / (C2 C3) = 20 m / 4 = 5 m.
    set entry [dict get [::kulna::noise::entries $start] v1]
    format %.3f [expr {sqrt([::kulna::noise::transfer $start 0.0 {*}$entry])}]
} -result 5.000

test transfer-6 {A2's output noise at DC: 1 directly plus C4 C2 beta2 / (C2 C3) = 0.9 round the loop} -body {
    set entry [dict get [::kulna::noise::entries $start] a2]
    format %.3f [expr {sqrt([::kulna::noise::transfer $start 0.0 {*}$entry])}]
} -result 1.900

test transfer-7 {a direct term alone passes every frequency unchanged} -body {
    list [format %.3f [::kulna::noise::transfer $start 0.0 {} {} 1.0]] \
        [format %.3f [::kulna::noise::transfer $start 40e3 {} {} 1.0]]
} -result {1.000 1.000}

test blocks-1 {a device's own column counts once, its components never, in power} -body {
    # A1: 3 uV and 4 uV add to 5 uV; A2 has one device; the switch is in no block.
    set spectra [::kulna::noise::blocks [file join $here cases noise_devices.txt] {a1 .xa1. a2 .xa2.}]
    list [format %.3g [expr {sqrt([lindex [dict get $spectra a1] 0])}]] \
        [format %.3g [expr {sqrt([lindex [dict get $spectra a2] 1])}]]
} -result {5e-06 2e-06}

test blocks-2 {a block with no device fails} -body {
    ::kulna::noise::blocks [file join $here cases noise_devices.txt] {bias .xbias.}
} -returnCodes error -match glob -result {*no device of bias*}

test blocks-3 {a repeated device column fails} -body {
    ::kulna::noise::blocks [file join $here cases noise_devices_twice.txt] {a1 .xa1.}
} -returnCodes error -match glob -result {*repeats a column name*}

test counts-4 {units are counted by their plates, as in an extracted netlist, and dummies left out} -body {
    lassign [::kulna::noise::counts [file join $here cases array_extracted.spice]] counts size
    list [lmap branch {1 2 3 4 A B} {dict get $counts $branch}] $size
} -result {{1 1 1 1 1 2} {9.85 9.85}}

test band-1 {an all-pass entry integrates to the band's width} -body {
    set flat [dict create 1 1 2 1 3 1 4 1 A 0 B 1]
    # With CA = 0 and C4 = C3 = C2 = CB = 1 the loop is a delay: |G| = 1 for q1 = C1 z^-1.
    format %.1f [::kulna::noise::band_power $flat [list {{1 1}} {}]]
} -result 50000.0

test counts-1 {counts by branch and the unit's size} -body {
    ::kulna::noise::counts [file join $here cases array_netlist.spice]
} -result {{1 1 2 2 3 1 4 1 A 3 B 1} {9.85 9.85}}

test counts-2 {units of two sizes are refused} -body {
    ::kulna::noise::counts [file join $here cases array_netlist_mixed.spice]
} -returnCodes error -match glob -result {*not all one size*}

test counts-3 {a netlist with no array is refused} -body {
    ::kulna::noise::counts [file join $here cases table_small.txt]
} -returnCodes error -match glob -result {*no subcircuit sc_array*}

test period-1 {a period that is no number fails before any simulation} -body {
    set script [file join $here .. tcl noise.tcl]
    exec env SIGNOFF_DIR=[pwd] SIGNOFF_HEADER=none SIGNOFF_NETLIST=none SIGNOFF_TEMP=27 SIGNOFF_PERIOD=1u \
        tclsh $script
} -returnCodes error -match glob -result {*SIGNOFF_PERIOD is '1u', not a period in seconds*}

test period-2 {the band follows the clock: a 40th of it} -body {
    set flat [dict create 1 1 2 1 3 1 4 1 A 0 B 1]
    set ::kulna::noise::fs 1e6
    set ::kulna::noise::band [expr {$::kulna::noise::fs / 40.0}]
    try {
        format %.1f [::kulna::noise::band_power $flat [list {{1 1}} {}]]
    } finally {
        set ::kulna::noise::fs 2e6
        set ::kulna::noise::band 50e3
    }
} -result 25000.0

cleanupTests
