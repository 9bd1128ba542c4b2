package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl step_check.tcl]

# A run folder a step of bench tone, each printing gain_db and thd_db.
proc steps {folder values {suffix ""} {corner tt}} {
    foreach {step gain thd} $values {
        set run [file join $folder tone ${corner}_maxstep_$step$suffix]
        file mkdir $run
        set stream [open [file join $run post.log] w]
        puts $stream "gain_db = $gain\nthd_db = $thd"
        close $stream
    }
}

proc kept {text} {
    if {![regexp -line {^  kept: (\S+) s} $text -> step]} {
        error "no step kept in: $text"
    }
    return $step
}

# gain_7k8 allows 0 +/- 0.25 dB and thd at most -60 dB: from -0.01 dB and -90 dB the tenths of
# the margins are 0.024 dB and 3 dB.
test step_check-1 {the largest step that moves no figure by a tenth of its margin is kept} -body {
    set folder [makeDirectory runs_a]
    steps $folder {2.5e-09 -0.010 -90.0 5e-09 -0.015 -89.0 1e-08 -0.020 -88.0 2e-08 -0.040 -88.0}
    kept [exec tclsh $script $folder tone]
} -result 1e-08

test step_check-2 {a step past a failing one is not kept, even when it lands near the reference} -body {
    set folder [makeDirectory runs_b]
    steps $folder {2.5e-09 -0.010 -90.0 5e-09 -0.010 -86.0 1e-08 -0.010 -90.0}
    kept [exec tclsh $script $folder tone]
} -result 2.5e-09

test step_check-3 {the steps are ordered by value, not by name} -body {
    set folder [makeDirectory runs_c]
    steps $folder {1e-08 -0.010 -90.0 2e-08 -0.200 -90.0 5e-09 -0.010 -90.0}
    set text [exec tclsh $script $folder tone]
    list [kept $text] [regexp {finest step 5e-09} $text]
} -result {1e-08 1}

test step_check-4 {a run that printed no judged figure fails} -body {
    set folder [makeDirectory runs_d]
    steps $folder {2.5e-09 -0.010 -90.0 5e-09 -0.010 nan}
    exec tclsh $script $folder tone
} -returnCodes error -match glob -result {*printed no thd_db*}

test step_check-5 {a bench with a single step fails} -body {
    set folder [makeDirectory runs_e]
    steps $folder {5e-09 -0.010 -90.0}
    exec tclsh $script $folder tone
} -returnCodes error -match glob -result {*fewer than two steps*}

test step_check-6 {a step read from a folder that names other parameters after it} -body {
    set folder [makeDirectory runs_f]
    steps $folder {5e-09 -0.010 -90.0 1e-08 -0.011 -89.0 2e-08 -0.010 -80.0} _period_2e-06
    kept [exec tclsh $script $folder tone]
} -result 1e-08

test step_check-7 {each corner has its own ladder, and the bench keeps the smallest step kept} -body {
    set folder [makeDirectory runs_g]
    steps $folder {2.5e-09 -0.010 -90.0 5e-09 -0.010 -89.0 1e-08 -0.010 -88.0 2e-08 -0.010 -88.0} "" tt
    steps $folder {2.5e-09 -0.010 -84.0 5e-09 -0.010 -83.8 1e-08 -0.010 -80.0 2e-08 -0.010 -75.9} "" ss_cold
    set text [exec tclsh $script $folder tone]
    list [regexp -line {^  kept at ss_cold: 5e-09 s} $text] [regexp -line {^  kept at tt: 2e-08 s} $text] [kept $text]
} -result {1 1 5e-09}

foreach name {runs_a runs_b runs_c runs_d runs_e runs_f runs_g} {
    removeDirectory $name
}
test step_check-converged {the two finest steps decide whether the reference is converged} -body {
    set folder [makeDirectory runs_converged]
    steps $folder {1.25e-09 -0.010 -90.0 2.5e-09 -0.010 -89.9 5e-09 -0.010 -89.0}
    set text [exec tclsh $script $folder tone]
    list [regexp -line {^  thd_db at the two finest steps \(1.25e-09 and 2.5e-09 s\): 0.1 apart, converged} $text] \
        [regexp -line {^  gain_db at the two finest steps .*: 0 apart, converged} $text]
} -result {1 1}

test step_check-not-converged {two finest steps 0.5 dB apart in THD are not converged} -body {
    set folder [makeDirectory runs_not_converged]
    steps $folder {1.25e-09 -0.010 -90.0 2.5e-09 -0.010 -89.5 5e-09 -0.010 -89.0}
    regexp -line {^  thd_db at the two finest steps .*: 0.5 apart, not converged} [exec tclsh $script $folder tone]
} -result 1

test step_check-reference {with -reference every step is judged against the reference's finest step} -body {
    set ladder [makeDirectory runs_ladder]
    set reference [makeDirectory runs_reference]
    steps $ladder {2.5e-09 -0.010 -88.0 5e-09 -0.010 -89.5 1e-08 -0.010 -94.0}
    steps $reference {1.25e-09 -0.010 -90.0 2.5e-09 -0.010 -90.1} _reltol_1e-05
    set text [exec tclsh $script -reference $reference $ladder tone]
    list [kept $text] [regexp -line {against the converged reference's finest step 1.25e-09 s} $text] \
        [regexp -line {^  thd_db at the two finest steps \(1.25e-09 and 2.5e-09 s\): 0.1 apart, converged} $text]
} -result {5e-09 1 1}

test step_check-reference-missing {a corner with no reference fails} -body {
    set ladder [makeDirectory runs_ladder_b]
    set reference [makeDirectory runs_reference_b]
    steps $ladder {2.5e-09 -0.010 -88.0 5e-09 -0.010 -89.5}
    steps $reference {1.25e-09 -0.010 -90.0 2.5e-09 -0.010 -90.1} _reltol_1e-05 ss_cold
    exec tclsh $script -reference $reference $ladder tone
} -returnCodes error -match glob -result {*fewer than two reference steps of tone at tt*}

test step_check-reference-none {no step within a tenth of the reference is printed, and fails} -body {
    set ladder [makeDirectory runs_ladder_c]
    set reference [makeDirectory runs_reference_c]
    steps $ladder {1e-08 -0.010 -94.0 2e-08 -0.010 -93.5}
    steps $reference {5e-09 -0.010 -90.0 1e-08 -0.010 -90.1} _reltol_1e-04
    list [catch {exec tclsh $script -reference $reference $ladder tone} text] \
        [regexp -line {^  kept at tt: none} $text] [regexp {kept no step} $text]
} -result {1 1 1}

cleanupTests
