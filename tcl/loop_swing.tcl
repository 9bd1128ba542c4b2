# Worst phase margin of each op-amp in each loop_states run folder, by state: that bench's own
# figures (post.log) from a run with the outputs held at other levels (make loop-swing).
# Usage: tclsh tcl/loop_swing.tcl RUNS, where RUNS holds one folder a corner and level.

proc worst {path} {
    if {![file readable $path]} {
        error "loop_swing: no $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set result {}
    foreach amp {1 2} {
        set found {}
        foreach {whole state margin} [regexp -all -inline -line "^pm${amp}_(p\[12\]_\\S+)_deg = (\\S+)\$" $text] {
            if {![string is double -strict $margin]} {
                error "loop_swing: $path gives A$amp in $state '$margin'"
            }
            lappend found [list $state $margin]
        }
        if {[llength $found] != 16} {
            error "loop_swing: $path has [llength $found] states of A$amp, not 16"
        }
        # Under IRST, and in the mode that holds the other integrator in reset, the output sits at
        # VB whatever the level, so the states held at the level are kept apart.
        set reset_mode [expr {$amp == 1 ? "*_m10*" : "*_m01*"}]
        set held [lsearch -all -inline -not -glob [lsearch -all -inline -not -glob $found *_reset*] $reset_mode]
        lappend result [lindex [lsort -real -index 1 $found] 0] [lindex [lsort -real -index 1 $held] 0]
    }
    return $result
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/loop_swing.tcl RUNS"
    exit 2
}
set folders [lsort [glob -nocomplain -type d [file join [lindex $argv 0] *]]]
if {[llength $folders] == 0} {
    puts stderr "Error: no run folders in [lindex $argv 0]"
    exit 1
}
puts "# Worst state of each op-amp, and worst with IRST low (output held at the level), nominal"
puts "# devices (no mismatch), from tcl/loop_swing.tcl (make loop-swing)"
puts [format "%-18s %-14s %6s %-14s %6s %-14s %6s %-14s %6s" run A1_worst deg A1_held deg A2_worst deg A2_held deg]
foreach folder $folders {
    if {[catch {worst [file join $folder post.log]} found]} {
        puts stderr "Error: $found"
        exit 1
    }
    lassign $found one one_held two two_held
    puts [format "%-18s %-14s %6.2f %-14s %6.2f %-14s %6.2f %-14s %6.2f" [file tail $folder] {*}$one {*}$one_held {*}$two {*}$two_held]
}
