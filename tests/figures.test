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

# A settle run folder: the integrator's output once a unit of time, the reference at half the rate.
proc settle_run {folder fast_steps} {
    file mkdir $folder
    foreach {name period steps} [list settle_int1_fast.txt 1.0 $fast_steps settle_int1_slow.txt 2.0 \
            [lrepeat [llength $fast_steps] 0.1]] {
        set stream [open [file join $folder $name] w]
        puts $stream "time v(xdut.v1)"
        set level 0.6
        puts $stream "0 $level"
        set time 0.0
        foreach step $steps {
            set time [expr {$time + $period}]
            set level [expr {$level + $step}]
            puts $stream "$time $level"
        }
        close $stream
    }
}

test figures-5 {settle: mean and worst residual, the worst last} -body {
    set folder [makeDirectory settle_a]
    settle_run $folder {0.0999 0.1 0.0998}
    set text [figures settle -dir $folder -integrator 1 -scale 2 -first 0 -period 1 -skip 0 -count 4]
    regexp -line {^residual_pct = (\S+)} $text -> mean
    regexp -line {^residual_worst_pct = (\S+)} $text -> worst
    list [format %.4f $mean] [format %.4f $worst]
} -result {-0.1000 -0.2000}

test figures-6 {settle: the worst found when it comes first, and an overshoot counts by size} -body {
    set folder [makeDirectory settle_b]
    settle_run $folder {0.0998 0.1001 0.0999}
    set text [figures settle -dir $folder -integrator 1 -scale 2 -first 0 -period 1 -skip 0 -count 4]
    regexp -line {^residual_worst_pct = (\S+)} $text -> worst
    format %.4f $worst
} -result {-0.2000}

test figures-7 {settle: a read past the reference run fails} -body {
    set folder [makeDirectory settle_c]
    settle_run $folder {0.1 0.1 0.1}
    figures settle -dir $folder -integrator 1 -scale 2 -first 0 -period 1 -skip 0 -count 5
} -returnCodes error -match glob -result {*outside the run*}

foreach name {settle_a settle_b settle_c} {
    removeDirectory $name
}
cleanupTests
