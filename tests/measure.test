package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
namespace import ::kulna::measure::*

proc case {name} {
    set stream [open [file join $::here cases $name] r]
    set values {}
    foreach line [split [read $stream] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend values [expr {double([string trim $line])}]
        }
    }
    close $stream
    return $values
}

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc sine {count bin amplitude {phase 0.0} {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $index / $count + $phase)}]
    }
    return $values
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# TABLES
test read_table-1 {columns by name, case folded} -body {
    set table [read_table [file join $here cases table_small.txt]]
    list [lindex [column $table time] 3] [lindex [column $table V(VOUT)] 1] [llength [column $table i(vdd)]]
} -result {4e-9 1.0 5}

test read_table-2 {a garbled number fails} -body {
    read_table [file join $here cases table_garbled.txt]
} -returnCodes error -match glob -result {*'0.9x'*not a number*}

test read_table-3 {a short row fails} -body {
    read_table [file join $here cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3*}

test read_table-4 {a missing file fails} -body {
    read_table [file join $here cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test read_table-5 {a missing column fails} -body {
    column [read_table [file join $here cases table_small.txt]] v(v1)
} -returnCodes error -match glob -result {*no column v(v1)*}

# SAMPLING
test sample-1 {linear between points, and on a point} -body {
    sample {0 1e-9 3e-9} {0.0 1.0 2.0} {5e-10 1e-9 2e-9}
} -result {0.5 1.0 1.5}

test sample-2 {an instant after the run fails} -body {
    sample {0 1e-9} {0.0 1.0} {2e-9}
} -returnCodes error -match glob -result {*outside the run*}

test instants-1 {once a clock} -body {
    instants 4e-5 5e-7 3
} -result {4e-5 4.05e-5 4.1e-5}

# TONES
test gain-1 {a factor of 2 is 6.02 dB, whatever the phase} -body {
    set in [sine 256 1 0.4]
    set out [sine 256 1 0.8 1.1 0.9]
    format %.4f [gain_db $in $out 1]
} -result 6.0206

test gain-2 {half is -6.02 dB: input and output not swapped} -body {
    format %.4f [gain_db [sine 256 1 0.4] [sine 256 1 0.2] 1]
} -result -6.0206

test gain-3 {a tone on another bin does not leak into the one measured} -body {
    set in [add [sine 128 1 0.2] [sine 128 8 0.2]]
    set out [add [sine 128 1 0.2] [sine 128 8 0.05]]
    list [format %.4f [gain_db $in $out 1]] [format %.4f [gain_db $in $out 8]]
} -result {0.0000 -12.0412}

test selectivity-1 {low less high, in both orders of the tones' levels} -body {
    set in [add [sine 128 1 0.2] [sine 128 8 0.2]]
    set falling [add [sine 128 1 0.2] [sine 128 8 0.02]]
    set rising [add [sine 128 1 0.02] [sine 128 8 0.2]]
    list [format %.3f [selectivity_db $in $falling 1 8]] [format %.3f [selectivity_db $in $rising 1 8]]
} -result {20.000 -20.000}

test selectivity-2 {the bins in the wrong order fail} -body {
    selectivity_db [sine 128 1 0.2] [sine 128 1 0.2] 8 1
} -returnCodes error -match glob -result {*low bin below*}

test thd-1 {planted harmonics at -40 and -60 dB} -body {
    format %.3f [thd [case sine_planted.txt] 1]
} -result -39.957

test thd-2 {a harmonic on bin 2 of a tone on bin 2 is bin 4} -body {
    set values [add [sine 256 2 0.4] [sine 256 4 0.004]]
    format %.2f [thd $values 2]
} -result -40.00

test thd-3 {a pure tone reads far below -100 dB} -body {
    expr {[thd [sine 256 1 0.4 0.2 0.9] 1] < -100}
} -result 1

test thd-4 {a record with no tone fails} -body {
    thd [lrepeat 256 0.9] 1
} -returnCodes error -match glob -result {*no fundamental*}

test bin-1 {a bin at or past half the rate fails} -body {
    tone [sine 16 1 1.0] 8
} -returnCodes error -match glob -result {*not between*}

# STEP
test step-1 {up then down: offset a clock cancels} -body {
    format %.6f [step_per_clock [case staircase_up_down.txt] 3 7 4]
} -result 0.050000

test step-2 {down then up gives the same step} -body {
    format %.6f [step_per_clock [case staircase_down_up.txt] 7 3 4]
} -result 0.050000

test step-3 {halves swapped give the step's sign reversed} -body {
    format %.6f [step_per_clock [case staircase_up_down.txt] 7 3 4]
} -result -0.050000

test step-4 {a window past the record fails} -body {
    step_per_clock [case staircase_up_down.txt] 3 9 4
} -returnCodes error -match glob -result {*outside the 12 samples*}

test step-5 {the part both halves share: +52 mV up and -48 mV down leave 2 mV a clock} -body {
    format %.6f [step_common [case staircase_up_down.txt] 3 7 4]
} -result 0.002000

test step-6 {the shared part does not depend on which half comes first} -body {
    list [format %.6f [step_common [case staircase_up_down.txt] 7 3 4]] \
        [format %.6f [step_common [case staircase_down_up.txt] 7 3 4]]
} -result {0.002000 0.002000}

# AVERAGE AND SETTLING
test average-1 {trapezoids over uneven points and a window between them} -body {
    set table [read_table [file join $here cases table_small.txt]]
    format %.4e [average [column $table time] [column $table i(vdd)] 1e-9 4e-9]
} -result -3.5000e-04

test average-2 {a window outside the run fails} -body {
    average {0 1e-9} {1.0 1.0} 0 2e-9
} -returnCodes error -match glob -result {*outside the run*}

test slope-1 {the least-squares slope of a line with a symmetric wobble} -body {
    format %.6f [slope {0 1 2 3 4} {1.0 3.1 4.9 7.1 9.0}]
} -result 2.000000

test slope-2 {an abscissa that does not move has no slope} -body {
    slope {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*does not move*}

test slope-3 {one point has no slope} -body {
    slope {1} {1}
} -returnCodes error -match glob -result {*two or more*}

test settle-1 {interpolated from the last sample outside the band to the band's lower edge} -body {
    format %.6f [settle_time {1 2 3 4 5} {0.5 0.96 0.84 0.91 0.89} 0.9 0.05 1]
} -result 2.142857

test settle-1b {from above the band, to its upper edge} -body {
    format %.4f [settle_time {0 1 2} {1.1 0.9 0.9} 0.9 0.05 0]
} -result 0.7500

test settle-1c {every sample inside gives zero} -body {
    settle_time {1 2 3} {0.9 0.91 0.89} 0.9 0.05 1
} -result 0.0

test settle-2 {still outside at the end fails} -body {
    settle_time {1 2 3} {0.9 0.9 1.0} 0.9 0.05 0
} -returnCodes error -match glob -result {*not within*}

# FIRST RISE
test first-rise-1 {interpolated at half way, the first of two rises} -body {
    format %.4f [first_rise {0 1 2 3 4 5 6} {0 0 0.6 1.5 1.8 0 1.8}]
} -result 2.3333

test first-rise-2 {a fall first is passed over} -body {
    format %.3f [first_rise {0 1 2 3 4} {1.8 0 0 1.8 1.8}]
} -result 2.500

test first-rise-3 {a flat signal fails} -body {
    first_rise {0 1 2} {0.9 0.9 0.9}
} -returnCodes error -match glob -result {*flat*}

test first-rise-4 {unequal lists fail} -body {
    first_rise {0 1 2} {0 1.8}
} -returnCodes error -match glob -result {*equal lists*}

# SETTLING RESIDUALS
test residuals-1 {each step against the reference's, short steps negative} -body {
    lmap value [residuals {0.6 0.6999 0.8 0.8998} {0.6 0.7 0.8 0.9}] {format %.4f [expr {100 * $value}]}
} -result {-0.1000 0.1000 -0.2000}

test residuals-2 {falling steps: a short fall is negative too} -body {
    lmap value [residuals {0.9 0.8002 0.7003} {0.9 0.8 0.7}] {format %.4f [expr {100 * $value}]}
} -result {-0.2000 -0.1000}

test residuals-3 {records of unequal length fail} -body {
    residuals {0.6 0.7 0.8} {0.6 0.7}
} -returnCodes error -match glob -result {*two equal records*}

test residuals-4 {a reference with no step fails} -body {
    residuals {0.6 0.7} {0.6 0.6}
} -returnCodes error -match glob -result {*makes no step*}

# LOOP GAIN
proc margin_of_runs {name} {
    set voltage [read_complex [file join $::here cases ${name}_v.txt]]
    set current [read_complex [file join $::here cases ${name}_i.txt]]
    set gains [loop_gain [dict get $voltage v(a)] [dict get $voltage v(b)] [dict get $voltage i(vp)] [dict get $current i(vp)]]
    phase_margin [dict get $voltage frequency] $gains
}

# The loop of the cases written directly: T = gm / (Ya + Yl), solved for |T| = 1 by bisection.
proc margin_by_formula {f2} {
    set pi [expr {acos(-1.0)}]
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set w [expr {2 * $pi * $middle}]
        set size [expr {abs(1e-3 / hypot(1.0, $middle / $f2)) / hypot(1e-6, $w * 1.5e-12)}]
        if {$size > 1.0} {set low $middle} else {set high $middle}
    }
    set w [expr {2 * $pi * $low}]
    set phase [expr {-atan($low / $f2) - atan2($w * 1.5e-12, 1e-6)}]
    list [expr {180.0 + $phase * 180.0 / $pi}] $low
}

test loop-1 {one pole: about 90 degrees at the formula's crossover} -body {
    lassign [margin_of_runs loop_one_pole] margin crossover
    lassign [margin_by_formula 1e30] expected frequency
    list [near $expected $margin 0.2] [near 1.0 [expr {$crossover / $frequency}] 0.02] [format %.0f $margin]
} -result {1 1 90}

test loop-2 {a second pole near crossover takes the margin down as the formula says} -body {
    lassign [margin_of_runs loop_two_pole] margin crossover
    lassign [margin_by_formula 100e6] expected frequency
    list [near $expected $margin 0.5] [near 1.0 [expr {$crossover / $frequency}] 0.02] [expr {$margin < 60}]
} -result {1 1 1}

test loop-3 {the voltage run alone is not the loop gain: swapping the runs changes the answer} -body {
    set voltage [read_complex [file join $here cases loop_two_pole_v.txt]]
    set current [read_complex [file join $here cases loop_two_pole_i.txt]]
    set wrong [loop_gain [dict get $current v(a)] [dict get $current v(b)] [dict get $current i(vp)] [dict get $voltage i(vp)]]
    catch {phase_margin [dict get $voltage frequency] $wrong} result
    expr {![string is double -strict [lindex $result 0]] || abs([lindex $result 0] - [lindex [margin_by_formula 100e6] 0]) > 5}
} -result 1

test loop-4 {a loop gain below 1 at the lowest frequency fails} -body {
    phase_margin {1e3 1e4} {{0.5 0.0} {0.1 0.0}}
} -returnCodes error -match glob -result {*not positive and above 1*}

test loop-5 {a real table is not a complex one} -body {
    read_complex [file join $here cases table_small.txt]
} -returnCodes error -match glob -result {*not an AC table*}

test worst-1 {the worst crossing is taken, in either order} -body {
    set frequencies {1e3 1e4 1e5 1e6 1e7}
    set first {{10 0} {0.5 -0.5} {3 -3} {0.2 -0.5} {0.1 0}}
    set second {{10 0} {3 -3} {0.2 -0.5} {3 0} {0.1 0}}
    list [format %.1f [lindex [phase_margin $frequencies $first] 0]] [format %.1f [lindex [phase_margin $frequencies $second] 0]]
} -result {118.8 118.8}

cleanupTests
