# The model's gain from 1 kHz to 995 kHz at each corner's parameters, as the model bench
# measured them, on 4000 coherent samples after 40 us.
# Usage: tclsh tcl/response.tcl OUTPUT CORNER PARAMETERS ?CORNER PARAMETERS ...?, where each
# PARAMETERS is a model_parameters.txt that bench model wrote in its run folder.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::kulna::response {
    variable samples 4000
    # multiples of fs / samples = 500 Hz, so each tone is coherent
    variable frequencies {
        1000 2000 3000 5000 7500 10000 15000 20000 25000 30000 35000 40000 45000 50000
        55000 60000 70000 80000 90000 100000 125000 150000 200000 250000 300000 400000
        500000 600000 700000 800000 900000 995000
    }
}

proc ::kulna::response::read_parameters {path} {
    if {![file readable $path]} {
        error "response: no parameters at $path"
    }
    set stream [open $path r]
    set parameters [dict create]
    foreach line [split [read $stream] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Z0-9_]+) (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            close $stream
            error "response: $path holds '$line'"
        }
        dict set parameters $name $value
    }
    close $stream
    foreach name {A1_GAIN A2_GAIN A1_RESIDUAL A2_RESIDUAL OUT_LOW OUT_HIGH KNEE_LOW_1MV KNEE_LOW_5MV KNEE_HIGH_1MV KNEE_HIGH_5MV C1 C2 C3 C4 CA CB CP1 CP2 C_VG1_V2 C_V1_VG2} {
        if {![dict exists $parameters $name]} {
            error "response: $path has no $name"
        }
    }
    return $parameters
}

proc ::kulna::response::gain {root folder parameters frequency} {
    variable samples
    set bin [expr {int(round($frequency * $samples / 2e6))}]
    set table [::kulna::model::icarus $root $folder $parameters $frequency [expr {80 + $samples + 1}] response]
    ::kulna::model::record_gain $table [list first 248e-9 skip 80 count $samples] $bin
}

proc ::kulna::response::run {root output corners} {
    variable frequencies
    set folder [file join $root build response]
    file mkdir $folder
    set names {}
    set columns {}
    foreach {corner path} $corners {
        set parameters [read_parameters $path]
        lappend names $corner
        lappend columns [lmap frequency $frequencies {gain $root $folder $parameters $frequency}]
    }
    set stream [open $output w]
    puts $stream "# Model gain in dB, written by tcl/response.tcl (make model-response) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    puts $stream "# from the parameters of bench model at each corner; 4000 coherent samples after 40 us."
    puts $stream "frequency_hz [join $names]"
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set row [lindex $frequencies $index]
        foreach column $columns {
            append row [format " %.4f" [lindex $column $index]]
        }
        puts $stream $row
    }
    close $stream
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh tcl/response.tcl OUTPUT CORNER PARAMETERS ?CORNER PARAMETERS ...?"
        exit 2
    }
    if {[catch {::kulna::response::run [file dirname $here] [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
