package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl response.tcl]

set scratch [file join [temporaryDirectory] model_cases]
file mkdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# A corner50 table: 161 rows a clock from 248 ns, VIN on bin 2 of the 80 read from clock 80.
proc corner50_table {path input output} {
    set pi [expr {acos(-1.0)}]
    set text "time v(vout) v(vin_source)\n"
    for {set clock 0} {$clock < 161} {incr clock} {
        set angle [expr {2.0 * $pi * 2 * $clock / 80.0}]
        append text [format "%.9e %.12f %.12f\n" [expr {248e-9 + 500e-9 * $clock}] \
            [expr {0.9 + $output * sin($angle - 0.7)}] [expr {0.9 + $input * sin($angle)}]]
    }
    write $path $text
}

# DECKS
test deck-1 {the title stays first, the corner's files follow, relative includes become absolute} -body {
    set folder [file join $::scratch decks]
    set path [write [file join $folder benches bench.sp] "* a bench\n.include ../supplies.spice\n.include \"/opt/x.spice\"\nr1 a 0 1k\n.end\n"]
    set lines [split [::kulna::model::deck $path /run/header.spice /run/cells.spice] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result [list "* a bench" {.include "/run/header.spice"} {.include "/run/cells.spice"} \
    ".include \"[file normalize [file join $::scratch decks supplies.spice]]\"" {.include "/opt/x.spice"} {r1 a 0 1k}]

test deck-2 {a missing deck fails} -body {
    ::kulna::model::deck [file join $::scratch no_such.sp] h n
} -returnCodes error -match glob -result {*no_such.sp*}

test figure-1 {a figure the bench did not print fails} -body {
    ::kulna::model::figure {loop_db_1k_b069 63.5} beta_069 ota_ac
} -returnCodes error -result {model: bench ota_ac printed no beta_069}

test figure-2 {a figure that is no number fails} -body {
    ::kulna::model::figure {beta_069 nan} beta_069 ota_ac
} -returnCodes error -result {model: bench ota_ac printed no beta_069}

# GAIN ON THE CORNER50 RECORD
test corner50-1 {a tone at 0.7071 of the input reads -3.01 dB} -body {
    format %.3f [::kulna::model::corner50_gain [corner50_table [file join $::scratch c50a.txt] 0.4 0.28284]]
} -result -3.010

test corner50-2 {input and output the other way round read +3.01 dB} -body {
    format %.3f [::kulna::model::corner50_gain [corner50_table [file join $::scratch c50b.txt] 0.28284 0.4]]
} -result 3.010

test corner50-3 {a record that ends before the last read fails} -body {
    set path [file join $::scratch c50c.txt]
    corner50_table $path 0.4 0.3
    set stream [open $path r]
    set lines [lrange [split [read $stream] \n] 0 120]
    close $stream
    write $path [join $lines \n]\n
    ::kulna::model::corner50_gain $path
} -returnCodes error -match glob -result {*outside the run*}

# PARAMETER FILES
set good "A1_GAIN 2249\nA2_GAIN 2226\nA1_RESIDUAL -8.4e-5\nA2_RESIDUAL -2.8e-5\nOUT_LOW 0.028\nOUT_HIGH 1.8\nKNEE_LOW_1MV 0.145\nKNEE_LOW_5MV 0.082\nKNEE_HIGH_1MV 1.736\nKNEE_HIGH_5MV 1.783\nC1 833.9\nC2 832\nC3 833.8\nC4 834.1\nCA 3344.2\nCB 7520.3\nCP1 439.2\nCP2 430.7\nC_VG1_V2 7.0\nC_V1_VG2 3.3\n"

test parameters-1 {a whole file reads by name} -body {
    set parameters [::kulna::response::read_parameters [write [file join $::scratch p1.txt] $good]]
    list [dict get $parameters CA] [dict get $parameters A2_RESIDUAL] [dict size $parameters]
} -result {3344.2 -2.8e-5 20}

test parameters-2 {a missing parameter fails} -body {
    ::kulna::response::read_parameters [write [file join $::scratch p2.txt] [string map {"CP2 430.7\n" ""} $good]]
} -returnCodes error -match glob -result {*has no CP2*}

test parameters-3 {a garbled value fails} -body {
    ::kulna::response::read_parameters [write [file join $::scratch p3.txt] [string map {"CA 3344.2" "CA 3344,2"} $good]]
} -returnCodes error -match glob -result {*holds 'CA 3344,2'*}

# SWING AND OVERLOAD
test range-1 {each limit is the start of the first step past the middle that falls 1 % short} -body {
    set up {0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.17 1.18}
    set down {1.18 1.17 1.14 1.09 1.04 0.99 0.94 0.89 0.84 0.79 0.74 0.69 0.66 0.65}
    ::kulna::model::range_of $up $down
} -result {0.69 1.15}

test range-2 {a step 0.9 % short is within the range, one 1.1 % short is not} -body {
    set up {0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.09955 1.14900 1.15}
    set down {1.15 1.10 1.05 1.00 0.95 0.90 0.85 0.80 0.75 0.70 0.65045 0.60100 0.60}
    ::kulna::model::range_of $up $down
} -result {0.65045 1.09955}

test range-3 {a run that never falls short fails} -body {
    ::kulna::model::range_of {0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05} {1.05 1.00 0.95 0.90 0.85 0.80 0.75 0.70}
} -returnCodes error -match glob -result {*never fell 1.0 % short*}

test range-4 {steps that stay short of the middle give no nominal step} -body {
    ::kulna::model::range_of {0.3 0.35 0.4} {0.4 0.35 0.3}
} -returnCodes error -match glob -result {*no step of the swing lies between 0.8 and 1.0 V*}

# A table read 2 ns before each rising edge, VOUT as the list gives it from clock 0.
proc clock_table {path values} {
    set text "time v(vout)\n"
    set clock 0
    foreach value $values {
        append text [format "%.9e %.9f\n" [expr {248e-9 + 500e-9 * $clock}] $value]
        incr clock
    }
    write $path $text
}

test recovery-1 {clocks from the last at VDD to the first of the reads that stay within 50 mV of SG} -body {
    # clock 3 the last at VDD; the read of clock 6 is the last one outside
    set values [list 0.9 1.6 1.6 1.6 1.6 1.3 0.96 0.93 0.87]
    for {set index 0} {$index < 40} {incr index} { lappend values 0.905 }
    ::kulna::model::recovery [clock_table [file join $::scratch rec1.txt] $values] 3
} -result 4

test recovery-2 {VOUT still out at the last read fails} -body {
    set values [list 0.9 1.6]
    for {set index 0} {$index < 41} {incr index} { lappend values 1.0 }
    ::kulna::model::recovery [clock_table [file join $::scratch rec2.txt] $values] 1
} -returnCodes error -match glob -result {*had not recovered 36 clocks*}

test recovery-3 {the coarse case of the overload table: 12 clocks from the last at VDD} -body {
    ::kulna::model::recovery [file join $::cases overload_table.txt] 23
} -result 12

# OP-AMP CURVE (tests/cases/ota_curve.txt: gain 2000, knees at 0.15 and 1.7 V of widths 0.04 and 0.03 V)
test curve-1 {the points stood at a rail are left out, the rest sorted by output} -body {
    lassign [::kulna::model::curve [file join $::cases ota_curve.txt]] outputs needs
    list [llength $outputs] [format %.3f [lindex $outputs 0]] [format %.3f [lindex $outputs end]]
} -result {870 0.032 1.770}

test curve-2 {a table of too few points fails} -body {
    set path [write [file join $::scratch short_curve.txt] "v-sweep v(out) need\n0 0.5 -0.0002\n0 0.9 0\n0 1.3 0.0002\n"]
    ::kulna::model::curve $path
} -returnCodes error -match glob -result {*holds 1 points*}

test knees-1 {each knee where the excess over the fitted line first reaches 1 mV and 5 mV} -body {
    lassign [::kulna::model::curve [file join $::cases ota_curve.txt]] outputs needs
    set knees [::kulna::model::knees $outputs $needs]
    lmap name {KNEE_LOW_1MV KNEE_LOW_5MV KNEE_HIGH_1MV KNEE_HIGH_5MV} {format %.4f [dict get $knees $name]}
} -result {0.1500 0.0856 1.7000 1.7483}

test knees-2 {a curve that never reaches 5 mV above SG fails} -body {
    lassign [::kulna::model::curve [file join $::cases ota_curve.txt]] outputs needs
    set keep [lsearch -all -exact -not [lmap output $outputs {expr {$output > 1.74}}] 1]
    ::kulna::model::knees [lmap index $keep {lindex $outputs $index}] [lmap index $keep {lindex $needs $index}]
} -returnCodes error -result {model: the op-amp's excess input never reaches 5.0 mV high of SG}

test staircase-1 {on a linear curve each step is the charge over the feedback and G/A} -body {
    set outputs {0.1 1.7}
    set needs {-0.0008 0.0008}
    lmap level [::kulna::model::staircase $outputs $needs 1000.0 2000.0 50.0 0.6 3] {format %.6f $level}
} -result {0.600000 0.649900 0.699800 0.749701}

test staircase-2 {a staircase stops at the end of the curve} -body {
    lmap level [::kulna::model::staircase {0.1 1.7} {-0.0008 0.0008} 1000.0 2000.0 -400.0 0.6 3] {format %.3f $level}
} -result {0.600 0.201 0.100 0.100}

test limits-1 {on the curve each range ends inside its knees, where a step falls 1 % short} -body {
    lassign [::kulna::model::curve [file join $::cases ota_curve.txt]] outputs needs
    set capacitors {CA 3344.0 C1 836.0 CP1 417.0 CB 7520.0 C2 836.0 CP2 415.0}
    set ranges [::kulna::model::swing_limits $outputs $needs $capacitors]
    lmap name {A1_LOW A1_HIGH A2_LOW A2_HIGH} {
        set level [dict get $ranges $name]
        expr {$level > 0.15 && $level < 0.35 || $level > 1.55 && $level < 1.7}
    }
} -result {1 1 1 1}

# RECOVERY (tests/cases/overload_table.txt: each window settles as 0.8^i of its amplitude)
test settle-1 {clocks to the first read after the last outside the tolerance} -body {
    list [::kulna::model::settle_clocks {1.0 0.5 0.2 0.1 0.1001 0.1} 0.01] \
        [::kulna::model::settle_clocks {0.1 0.1 0.1} 0.01]
} -result {3 0}

test settle-2 {a window still moving at its end fails} -body {
    ::kulna::model::settle_clocks {1.0 0.5 0.2 0.1 0.15} 0.01
} -returnCodes error -match glob -result {*still moved by 0.05 V*}

test recoveries-1 {each window's clocks and the penalties over the step of the same direction} -body {
    set found [::kulna::model::recoveries [file join $::cases overload_table.txt]]
    lmap name {step_up_1mv step_up_02mv overload_up_1mv overload_up_02mv step_down_1mv step_down_02mv
        overload_down_1mv overload_down_02mv penalty_up_1mv penalty_up_02mv penalty_down_1mv penalty_down_02mv} {
        dict get $found $name
    }
} -result {27 35 29 36 27 35 32 39 2 1 5 4}

test recoveries-2 {a table that ends before the last window's reads fails} -body {
    set stream [open [file join $::cases overload_table.txt] r]
    set lines [lrange [split [read $stream] \n] 0 480]
    close $stream
    ::kulna::model::recoveries [write [file join $::scratch short_overload.txt] [join $lines \n]\n]
} -returnCodes error -match glob -result {*outside the run*}

test follow-1 {the largest difference read by read over the spans} -body {
    set a [clock_table [file join $::scratch follow_a.txt] {0.9 0.9 1.0 1.2 1.3 1.3}]
    set b [clock_table [file join $::scratch follow_b.txt] {0.9 0.95 1.0 1.21 1.3 1.0}]
    list [format %.3f [::kulna::model::follow $a $b {2 4}]] [format %.3f [::kulna::model::follow $a $b {0 1 3 3}]]
} -result {0.010 0.050}

# PIN BENCH
set pin_log "startup_ns = 9260.0
ERROR: m.sv:1: kulna_biquad: unknown MODE1 at 1.000 ns; x
ERROR: m.sv:1: kulna_biquad: unknown MODE0 at 2.000 ns; x
ERROR: m.sv:1: kulna_biquad: unknown IRST at 3.000 ns; x
ERROR: m.sv:1: kulna_biquad: unknown CLK at 4.000 ns; x
ERROR: m.sv:2: kulna_biquad: VIN is nan at 5.000 ns; x
ERROR: m.sv:2: kulna_biquad: VIN is inf at 6.000 ns; x
checks = 23
failures = 0
"

test pins-1 {a clean pin bench: no failure and its start-up in us} -body {
    ::kulna::model::pin_figures $pin_log
} -result {pin_failures 0 startup_us 9.26}

test pins-2 {a pin that no error names counts as a failure} -body {
    dict get [::kulna::model::pin_figures [string map {"unknown IRST" "unknown"} $pin_log]] pin_failures
} -result 1

test pins-3 {a bench that made no check fails} -body {
    ::kulna::model::pin_figures [string map {"checks = 23" "checks = 0"} $pin_log]
} -returnCodes error -result {model: pins_tb made no check}

file delete -force $scratch
cleanupTests
