# The transistor benches' gains at their tones, each corner, from a signoff run's spec folder:
# tone at 7.8125 kHz, function at 15.625 and 125 kHz, corner50 at 50 kHz.
# Usage: tclsh tools/transistor_points.tcl SPEC_FOLDER > POINTS

proc figure {path name} {
    if {![file readable $path]} {
        error "no $path; run make test first"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$path has no $name"
    }
    return $value
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/transistor_points.tcl SPEC_FOLDER"
    exit 2
}
set spec [lindex $argv 0]
set corners {tt ss_cold ff_hot}
set rows {{7812.5 tone gain_db} {15625 function gain_low_db} {50000 corner50 gain_db} {125000 function gain_high_db}}
if {[catch {
    set lines {}
    foreach row $rows {
        lassign $row frequency bench name
        set line $frequency
        foreach corner $corners {
            append line " " [figure [file join $spec $bench $corner post.log] $name]
        }
        lappend lines $line
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts "frequency_hz [join $corners]"
puts [join $lines \n]
