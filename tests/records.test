package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set records [file join $here .. tcl records.tcl]
set subset [file join $here .. tcl loop_subset.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream $text
    close $stream
}

test records-1 {one line a run, the figures in the order asked, a command bench's run.log too} -body {
    set folder [makeDirectory records_a]
    write [file join $folder tone tt post.log] "gain_db = -0.01\nthd_db = -90"
    write [file join $folder tone ss_cold command.log] "thd_db = -84\ngain_db = -0.02"
    set text [exec tclsh $records $folder tone thd_db gain_db]
    lmap line [lrange [split $text \n] 1 end] {lrange $line 0 end}
} -result {{ss_cold -84 -0.02} {tt -90 -0.01}}

test records-2 {a figure that a run did not print is listed and fails} -body {
    set folder [makeDirectory records_b]
    write [file join $folder tone tt post.log] "gain_db = -0.01\nthd_db = nan"
    exec tclsh $records $folder tone gain_db thd_db
} -returnCodes error -match glob -result {*tt*-0.01*none*1 figures were not printed*}

# Loop runs of one sample: the subset bench and the bench of all states.
proc sample {folder name reduced full} {
    lassign $reduced one two
    write [file join $folder loop $name post.log] "pm1_p1_m00_reset_deg = $one\npm1_deg = $one\npm2_p2_m10_reset_deg = $two\npm2_deg = $two"
    lassign $full one_all one_state two_all two_state
    write [file join $folder loop_states $name post.log] \
        "pm1_${one_state}_deg = $one_all\npm1_p2_m00_deg = 99\npm1_deg = $one_all\npm2_${two_state}_deg = $two_all\npm2_deg = $two_all"
}

test loop_subset-1 {equal worst figures over the samples pass, with each sample's worst state} -body {
    set folder [makeDirectory subset_a]
    sample $folder ff_hot_sample_1 {73.1 72.7} {73.1 p1_m00_reset 72.7 p2_m10_reset}
    sample $folder ff_hot_sample_2 {72.5 71.7} {72.5 p1_m00_reset 71.7 p2_m10_reset}
    set text [exec tclsh $subset $folder]
    list [regexp -line {^worst at ff_hot\s+72.500\s+72.500\s+71.700\s+71.700} $text] [regexp {gives the worst figure} $text]
} -result {1 1}

test loop_subset-2 {a state outside the subset that is worse in one sample fails} -body {
    set folder [makeDirectory subset_b]
    sample $folder ff_hot_sample_1 {73.1 72.7} {73.1 p1_m00_reset 72.7 p2_m10_reset}
    sample $folder ff_hot_sample_2 {72.5 71.7} {72.5 p1_m00_reset 71.2 p1_m11}
    exec tclsh $subset $folder
} -returnCodes error -match glob -result {*71.200 p1_m11*give different worst figures*}

test loop_subset-3 {a sample missing from the subset bench fails} -body {
    set folder [makeDirectory subset_c]
    sample $folder ff_hot_sample_1 {73.1 72.7} {73.1 p1_m00_reset 72.7 p2_m10_reset}
    file delete -force [file join $folder loop ff_hot_sample_1]
    exec tclsh $subset $folder
} -returnCodes error -match glob -result {*no *loop/ff_hot_sample_1/post.log*}

foreach name {records_a records_b subset_a subset_b subset_c} {
    removeDirectory $name
}
cleanupTests
