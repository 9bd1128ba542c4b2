package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]
source [file join $here .. flow run.tcl]

set scratch [file join [temporaryDirectory] logic_cases]
file mkdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# SEQUENCER BENCH OUTPUT
test failures-1 {failures as the bench counted them} -body {
    ::kulna::logic::failures "integrator 1: step\nchecks = 10\nbench_failures = 2\n"
} -result 2

test failures-2 {a bench that made no check has failed} -body {
    ::kulna::logic::failures "checks = 0\nbench_failures = 0\n"
} -result 1

test failures-3 {a bench that printed no count fails} -body {
    ::kulna::logic::failures "checks = 10\nFAIL: the bench ran out of clocks\n"
} -returnCodes error -result {logic: seq_tb printed no bench_failures}

# FLOW REPORTS
# A finished flow folder with the four files the script reads, each part replaceable.
proc flow_folder {name args} {
    set parts [dict merge [dict create \
        route {{"detailedroute__route__drc_errors": 0}} \
        report {{"finish__timing__setup__ws": 11.18, "finish__timing__hold__ws": 0.097, "finish__design__instance__area__stdcell": 1098.5, "finish__design__instance__count__stdcell": 112}} \
        final "Corner: slow\nslack 11.18\nCorner: fast\nslack 0.10\n" \
        sdc "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"] $args]
    set folder [file join $::scratch $name]
    write [file join $folder logs sky130hd kulna_seq base 5_2_route.json] [dict get $parts route]
    write [file join $folder logs sky130hd kulna_seq base 6_report.json] [dict get $parts report]
    write [file join $folder reports sky130hd kulna_seq base 6_finish.rpt] [dict get $parts final]
    write [file join $folder results sky130hd kulna_seq base 6_final.sdc] [dict get $parts sdc]
    return $folder
}

test flow-1 {figures of a finished flow} -body {
    ::kulna::flow::figures [flow_folder flow_good]
} -result {route_violations 0 setup_slack_ns 11.18 hold_slack_ns 0.097 area_um2 1098.5 cells 112}

test flow-2 {violations are read, not assumed zero} -body {
    dict get [::kulna::flow::figures [flow_folder flow_drc route {{"detailedroute__route__drc_errors": 3}}]] route_violations
} -result 3

test flow-3 {a report with only the slow corner fails} -body {
    ::kulna::flow::figures [flow_folder flow_slow final "Corner: slow\nslack 11.18\n"]
} -returnCodes error -match glob -result {*no path at the fast corner*}

test flow-4 {a slack that is no number fails} -body {
    ::kulna::flow::figures [flow_folder flow_nan report {{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.097, "finish__design__instance__area__stdcell": 1, "finish__design__instance__count__stdcell": 1}}]
} -returnCodes error -match glob -result {*'N/A', not a number*}

test flow-5 {final constraints without the derate fail} -body {
    ::kulna::flow::figures [flow_folder flow_derate sdc "create_clock -period 20 CLK\n"]
} -returnCodes error -match glob -result {*lost the 5 % derate*}

test flow-6 {a missing report fails} -body {
    set folder [flow_folder flow_missing]
    file delete [file join $folder logs sky130hd kulna_seq base 6_report.json]
    ::kulna::flow::figures $folder
} -returnCodes error -match glob -result {*no report*6_report.json}

file delete -force $scratch
cleanupTests
