package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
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
set good "A1_GAIN 2249\nA2_GAIN 2226\nA1_RESIDUAL -8.4e-5\nA2_RESIDUAL -2.8e-5\nOUT_LOW 0.03\nOUT_HIGH 1.8\nC1 833.9\nC2 832\nC3 833.8\nC4 834.1\nCA 3344.2\nCB 7520.3\nCP1 439.2\nCP2 430.7\n"

test parameters-1 {a whole file reads by name} -body {
    set parameters [::kulna::response::read_parameters [write [file join $::scratch p1.txt] $good]]
    list [dict get $parameters CA] [dict get $parameters A2_RESIDUAL] [dict size $parameters]
} -result {3344.2 -2.8e-5 14}

test parameters-2 {a missing parameter fails} -body {
    ::kulna::response::read_parameters [write [file join $::scratch p2.txt] [string map {"CP2 430.7\n" ""} $good]]
} -returnCodes error -match glob -result {*has no CP2*}

test parameters-3 {a garbled value fails} -body {
    ::kulna::response::read_parameters [write [file join $::scratch p3.txt] [string map {"CA 3344.2" "CA 3344,2"} $good]]
} -returnCodes error -match glob -result {*holds 'CA 3344,2'*}

file delete -force $scratch
cleanupTests
