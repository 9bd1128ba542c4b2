package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools side_by_side.tcl]

test sbs-limits-1 {rows and their limits, a comment and other tables aside} -body {
    ::kulna::sbs::limits [file join $here cases sbs_limits.toml]
} -result {gain {-0.25 0.25} thd {{} -60}}

test sbs-margin-1 {the distance to the nearer limit} -body {
    list [::kulna::sbs::margin 0.05 {-0.25 0.25}] [::kulna::sbs::margin -80 {{} -60}]
} -result {0.2 20}

test sbs-table-1 {a move of 0.03 dB on a 0.2 dB margin needs a cause; 1 dB on 20 dB does not} -body {
    set lines [::kulna::sbs::table [::kulna::sbs::limits [file join $here cases sbs_limits.toml]] \
        [::kulna::sbs::values [file join $here cases sbs_schematic.csv]] \
        [::kulna::sbs::values [file join $here cases sbs_extracted.csv]]]
    list [string match "*15.00  cause needed" [lindex $lines 1]] [string match "*5.00  " [lindex $lines 2]]
} -result {1 1}

test sbs-corners-1 {the corners a row names} -body {
    ::kulna::sbs::corners [file join $here cases sbs_corners.toml]
} -result {function_tt tt left_out {tt ss_cold}}

test sbs-table-2 {a tt row is not listed at ss_cold; a count at its limit of 0 that did not move needs no cause} -body {
    set toml [file join $here cases sbs_corners.toml]
    set lines [::kulna::sbs::table [::kulna::sbs::limits $toml] \
        [::kulna::sbs::values [file join $here cases sbs_corners_schematic.csv]] \
        [::kulna::sbs::values [file join $here cases sbs_corners_extracted.csv]] [::kulna::sbs::corners $toml]]
    list [llength $lines] [lsearch -all -inline -glob $lines {function_tt *ss_cold*}] \
        [string match "*0.00  " [lsearch -inline -glob $lines {left_out * tt *}]] \
        [string match "*cause needed" [lsearch -inline -glob $lines {left_out*ss_cold*}]]
} -result {4 {} 1 1}

test sbs-values-1 {a file that is not signoff's values.csv is refused} -body {
    ::kulna::sbs::values [file join $here cases sbs_limits.toml]
} -returnCodes error -match glob -result {side_by_side: * values.csv header}

cleanupTests
