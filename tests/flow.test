package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow run.tcl]

test flow-corners-1 {each corner of the configuration with its Liberty, paths put in} -body {
    ::kulna::flow::corners [file join $here cases flow_config_three_corners.mk] /kit
} -result {{slow /kit/lib/ss_cold.lib} {slowhot /kit/lib/ss_hot.lib} {fast /kit/lib/ff_cold.lib}}

test flow-corners-2 {a corner with no Liberty line is refused} -body {
    ::kulna::flow::corners [file join $here cases flow_config_missing_corner.mk] /kit
} -returnCodes error -match glob -result {flow: * has no SLOWHOT_LIB_FILES}

test flow-worst-slow-1 {the slow corner with the least setup slack is named, fast corners aside} -body {
    ::kulna::flow::worst_slow {setup_slack_ns 1.0 setup_slack_slow_ns 11.18 setup_slack_slowhot_ns 10.5 setup_slack_fast_ns 2.0}
} -result {slowhot 10.5}

test flow-worst-slow-2 {no slow corner timed is an error} -body {
    ::kulna::flow::worst_slow {setup_slack_ns 1.0 setup_slack_fast_ns 2.0}
} -returnCodes error -result {flow: no slow corner was timed}

cleanupTests
