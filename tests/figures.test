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
# A loop run folder: state 0 of each op-amp has the one-pole case (about 90 degrees), state 1 the
# two-pole case (under 60), written under the names that the loop deck gives its probes.
proc loop_run {folder written} {
    file mkdir $folder
    foreach {state case} {0 loop_one_pole 1 loop_two_pole} {
        foreach amp {1 2} {
            if {"$state $amp" ni $written} {
                continue
            }
            foreach run {v i} {
                set stream [open [file join $::here cases ${case}_$run.txt] r]
                set text [read $stream]
                close $stream
                set text [string map [list v(a) v(a${amp}out) v(b) v(load$amp) i(vp) i(vprobe$amp)] $text]
                set stream [open [file join $folder loop_${state}_${amp}_$run.txt] w]
                puts -nonewline $stream $text
                close $stream
            }
        }
    }
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test figures-8 {loop: -read1 and -read2 read only the states named, by their place in -states} -body {
    set folder [makeDirectory loop_a]
    loop_run $folder {{0 1} {1 2}}
    set text [figures loop -dir $folder -states {quiet ringing} -read1 quiet -read2 ringing]
    list [expr {round([printed $text pm1_deg])}] [expr {[printed $text pm2_deg] < 60}] \
        [regexp -line {^pm1_ringing} $text] [regexp -line {^pm2_quiet} $text]
} -result {90 1 0 0}

test figures-9 {loop: a state named to be read whose tables are missing fails} -body {
    set folder [makeDirectory loop_b]
    loop_run $folder {{0 1} {0 2}}
    figures loop -dir $folder -states {quiet ringing} -read1 quiet -read2 ringing
} -returnCodes error -match glob -result {*no table*}

test figures-10 {loop: the worst state outside the subset counts, a state far from the worst does not} -body {
    set folder [makeDirectory loop_c]
    loop_run $folder {{0 1} {1 1} {0 2} {1 2}}
    set outside [figures loop -dir $folder -states {quiet ringing} -near 3 -subset1 quiet -subset2 ringing]
    set wide [figures loop -dir $folder -states {quiet ringing} -near 90 -subset1 ringing -subset2 ringing]
    list [printed $outside uncovered1] [printed $outside uncovered2] [printed $wide uncovered1]
} -result {1 0 1}

test figures-11 {loop: a state name not in -states fails} -body {
    set folder [makeDirectory loop_d]
    loop_run $folder {{0 1} {0 2}}
    figures loop -dir $folder -states {quiet ringing} -read1 calm -read2 quiet
} -returnCodes error -match glob -result {*calm is not in -states*}

# A corner50 run folder with the clock at a unit period: V1 steps to its level at the end of P1
# (t = k + 0.5) and drifts by drift1 x (V1 - 0.9) + offset1 a unit of time through P2; VOUT steps
# at t = k and drifts by drift2 x (VOUT - 0.9) through P1, then holds through P2.
proc droop_run {folder drift1 offset1 drift2} {
    file mkdir $folder
    set stream [open [file join $folder corner50.txt] w]
    puts $stream "time v(vout) v(vin_source) v(xdut.v1)"
    for {set clock 0} {$clock < 12} {incr clock} {
        set input [expr {0.9 + 0.1 * sin(2 * acos(-1) * $clock / 4.0)}]
        set v1 [expr {0.9 + 0.2 * sin(2 * acos(-1) * ($clock + 1) / 4.0)}]
        set vout [expr {0.9 + 0.3 * sin(2 * acos(-1) * $clock / 4.0)}]
        foreach step {0.001 0.1 0.2 0.3 0.4 0.499} {
            set time [expr {$clock + $step}]
            set late [expr {$vout + $drift2 * ($vout - 0.9) * $step}]
            set held [expr {$clock == 0 ? 0.9 : $previous_v1 + ($drift1 * ($previous_v1 - 0.9) + $offset1) * ($step + 0.5)}]
            puts $stream "$time $late $input $held"
        }
        foreach step {0.501 0.6 0.7 0.8 0.9 0.999} {
            set time [expr {$clock + $step}]
            set late [expr {$vout + $drift2 * ($vout - 0.9) * 0.5}]
            set held [expr {$v1 + ($drift1 * ($v1 - 0.9) + $offset1) * ($step - 0.5)}]
            puts $stream "$time $late $input $held"
        }
        set previous_v1 [expr {$v1 + ($drift1 * ($v1 - 0.9) + $offset1) * 0.5}]
    }
    close $stream
}

test figures-12 {corner50 -hold: the droop of each held output, its mean and its slope per volt} -body {
    set folder [makeDirectory droop_a]
    droop_run $folder 1e-4 2e-6 -3e-4
    set text [figures corner50 -dir $folder -first 0.998 -period 1 -skip 2 -count 8 -bin 2 -hold 0.1]
    list [format %.1f [printed $text droop_v1_mean_uv]] [format %.0f [printed $text droop_v1_slope_ppm]] \
        [format %.0f [printed $text droop_v2_slope_ppm]] [expr {abs([printed $text droop_v2_mean_uv]) < 0.05}]
} -result {0.8 40 -120 1}

test figures-13 {a reading at another period than the deck's fails} -body {
    set folder [makeDirectory droop_b]
    droop_run $folder 0 0 0
    set env(SIGNOFF_PERIOD) 2
    try {
        figures corner50 -dir $folder -first 0.998 -period 1 -skip 2 -count 8 -bin 2
    } finally {
        unset env(SIGNOFF_PERIOD)
    }
} -returnCodes error -match glob -result {*period of 2 s, the reading takes 1 s*}

test figures-14 {corner50 -hold: outputs that never move have no droop slope} -body {
    set folder [makeDirectory droop_c]
    file mkdir $folder
    set stream [open [file join $folder corner50.txt] w]
    puts $stream "time v(vout) v(vin_source) v(xdut.v1)"
    for {set index 0} {$index <= 200} {incr index} {
        set time [expr {$index * 0.05}]
        puts $stream "$time [expr {0.9 + 0.1 * sin(2 * acos(-1) * $time / 4.0)}] [expr {0.9 + 0.1 * sin(2 * acos(-1) * $time / 4.0)}] 0.9"
    }
    close $stream
    figures corner50 -dir $folder -first 0.998 -period 1 -skip 2 -count 4 -bin 1 -hold 0.1
} -returnCodes error -match glob -result {*does not move*}

foreach name {loop_a loop_b loop_c loop_d droop_a droop_b droop_c} {
    removeDirectory $name
}

cleanupTests
