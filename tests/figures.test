package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl figures.tcl]

proc figures {args} {
    exec tclsh $::script {*}$args 2>@1
}

test figures-1 {tone: gain, THD and range from samples once a clock} -body {
    set text [figures tone -dir [file join $here cases tone_run] -first 0 -period 1 -skip 0 -count 16 -bin 1]
    regexp -line {^gain_db = (\S+)} $text -> gain
    regexp -line {^thd_db = (\S+)} $text -> thd
    list [format %.3f $gain] [format %.2f $thd]
} -result {-6.021 -40.00}

test figures-2 {tone: a sampling instant on the half clock reads the garbage points} -body {
    set text [figures tone -dir [file join $here cases tone_run] -first 0.5 -period 1 -skip 0 -count 16 -bin 1]
} -returnCodes error -match glob -result {*no tone on bin 1*}

test figures-3 {a missing option fails} -body {
    figures tone -dir [file join $here cases tone_run] -first 0 -period 1 -count 16 -bin 1
} -returnCodes error -match glob -result {*option -skip is missing*}

test figures-4 {a run folder with no table fails} -body {
    figures corner50 -dir [file join $here cases] -first 0 -period 1 -skip 0 -count 16 -bin 1
} -returnCodes error -match glob -result {*no table*}

cleanupTests
