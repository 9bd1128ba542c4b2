package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sizing.tcl]
namespace import ::kulna::sizing::*

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc ideal {counts} {
    coefficients $counts 200.0 Inf 0.0
}

set fs 2e6
set starting {c1 4 c2 4 c3 4 c4 4 ca 16 cb 36}

# Exact matched-z ratios with CA = CB = 1 and C1 = C3 = 1.
set exact [targets 50e3 0.7071067811865476 $fs]
set exact_counts [dict create c1 1.0 c3 1.0 ca 1.0 c4 [dict get $exact c4_ca] \
    c2 1.0 cb [expr {1.0 / [dict get $exact c2c3_cacb]}]]

# TARGETS

test sizing-targets-1 {matched-z damping and loop ratios} -body {
    list [near 0.2488 [dict get $exact c4_ca] 0.0001] [near 0.02757 [dict get $exact c2c3_cacb] 0.00001]
} -result {1 1}

test sizing-targets-2 {exact ratios give the Butterworth pair} -body {
    set pair [corner_and_q [ideal $exact_counts] $fs]
    list [near 50e3 [dict get $pair f0] 0.01] [near 0.7071068 [dict get $pair q] 1e-6]
} -result {1 1}

test sizing-targets-3 {a halved clock doubles the corner} -body {
    set pair [corner_and_q [ideal $exact_counts] 4e6]
    near 100e3 [dict get $pair f0] 0.01
} -result 1

# RESPONSE

test sizing-gain-1 {starting set at DC and 50 kHz, ideal op-amps} -body {
    set coefficients [ideal $starting]
    list [near 0.0 [gain_db $coefficients 0.0 $fs] 1e-9] \
        [near -2.97 [gain_db $coefficients 50e3 $fs] 0.01] \
        [near -0.003 [gain_db $coefficients 7812.5 $fs] 0.001]
} -result {1 1 1}

test sizing-gain-2 {DC gain follows C1/C3, not C3/C1} -body {
    set coefficients [ideal {c1 8 c2 4 c3 4 c4 4 ca 16 cb 36}]
    near [expr {20.0 * log10(2.0)}] [gain_db $coefficients 0.0 $fs] 1e-9
} -result 1

test sizing-gain-3 {starting set at 15.625 and 125 kHz} -body {
    set coefficients [ideal $starting]
    list [near -0.041 [gain_db $coefficients 15625.0 $fs] 0.001] \
        [near -15.86 [gain_db $coefficients 125e3 $fs] 0.01]
} -result {1 1}

# FINITE GAIN

test sizing-finite-1 {finite gain lowers both f0 and Q} -body {
    set perfect [corner_and_q [ideal $exact_counts] $fs]
    set finite [corner_and_q [coefficients $exact_counts 200.0 66.0 60.0] $fs]
    list [expr {[dict get $finite f0] < [dict get $perfect f0]}] \
        [expr {[dict get $finite q] < [dict get $perfect q]}]
} -result {1 1}

test sizing-finite-2 {lower gain moves Q further} -body {
    set high [corner_and_q [coefficients $starting 200.0 80.0 60.0] $fs]
    set low [corner_and_q [coefficients $starting 200.0 60.0 60.0] $fs]
    expr {[dict get $low q] < [dict get $high q]}
} -result 1

test sizing-finite-3 {parasitic matters only through finite gain} -body {
    set clean [corner_and_q [coefficients $starting 200.0 Inf 0.0] $fs]
    set loaded [corner_and_q [coefficients $starting 200.0 Inf 500.0] $fs]
    set finite [corner_and_q [coefficients $starting 200.0 66.0 500.0] $fs]
    list [near [dict get $clean q] [dict get $loaded q] 1e-12] \
        [expr {[dict get $finite q] < [dict get $clean q]}]
} -result {1 1}

test sizing-finite-4 {DC gain falls below 0 dB with finite gain} -body {
    expr {[gain_db [coefficients $starting 200.0 66.0 60.0] 0.0 $fs] < 0.0}
} -result 1

# UNIT CAPACITOR

test sizing-unit-1 {a 9.85 um unit is 200 fF} -body {
    near 200.0 [unit_capacitance 9.85] 0.5
} -result 1

test sizing-unit-2 {side for 200 fF comes back on the grid} -body {
    unit_side 200.0 0.01
} -result 9.85

# CHOICE

set better [evaluate $starting]
set worse [evaluate {c1 5 c2 9 c3 5 c4 6 ca 24 cb 68}]

test sizing-best-1 {better candidate first in the list} -body {
    dict get [best [list $better $worse]] counts
} -result $starting

test sizing-best-2 {better candidate last in the list} -body {
    dict get [best [list $worse $better]] counts
} -result $starting

test sizing-search-1 {search keeps C1 = C3, the budget and the sampling floor} -body {
    set result 1
    foreach candidate [search -keep 10] {
        set counts [dict get $candidate counts]
        set unit [dict get $candidate unit_ff]
        if {[dict get $counts c1] != [dict get $counts c3] || [dict get $candidate total] > 120} {
            set result 0
        }
        foreach name {c1 c2 c3 c4} {
            if {[dict get $counts $name] * $unit < 800.0} {
                set result 0
            }
        }
        if {abs([dict get $candidate swing] / 0.111 - 1.0) > 0.25} {
            set result 0
        }
    }
    set result
} -result 1

test sizing-search-2 {the first candidate is the best of the ten} -body {
    set candidates [search -keep 10]
    set first [lindex $candidates 0]
    set result 1
    foreach candidate [lrange $candidates 1 end] {
        if {round(100.0 * [dict get $candidate error_pct]) < round(100.0 * [dict get $first error_pct])} {
            set result 0
        }
    }
    list [llength $candidates] $result
} -result {10 1}

# INPUTS

test sizing-input-1 {missing count} -body {
    evaluate {c1 4 c2 4 c3 4 c4 4 ca 16}
} -returnCodes error -match glob -result {*no cb*}

test sizing-input-2 {garbled count} -body {
    evaluate {c1 4 c2 four c3 4 c4 4 ca 16 cb 36}
} -returnCodes error -match glob -result {*c2 must be a positive number*}

test sizing-input-3 {unknown option} -body {
    search -a0 66
} -returnCodes error -match glob -result {*unknown option*}

test sizing-input-4 {option without a value} -body {
    search -a0_db
} -returnCodes error -match glob -result {*pairs*}

test sizing-input-5 {option with a word for a number} -body {
    evaluate $starting -cp_ff sixty
} -returnCodes error -match glob -result {*needs a number*}

test sizing-input-6 {negative side} -body {
    unit_capacitance -1
} -returnCodes error -match glob -result {*positive*}

test sizing-input-7 {real poles are refused} -body {
    corner_and_q [ideal {c1 4 c2 4 c3 4 c4 40 ca 16 cb 36}] $fs
} -returnCodes error -match glob -result {*poles are real*}

cleanupTests
