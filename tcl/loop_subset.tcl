# Worst phase margin of each op-amp in each mismatch sample, from the loop bench (worst states
# alone) and the loop_states bench (all sixteen) run on the same samples (make loop-subset).
# Usage: tclsh tcl/loop_subset.tcl RUNS, where RUNS holds the folders loop and loop_states, each
# with one folder a sample.

proc figures {path} {
    if {![file readable $path]} {
        error "loop_subset: no $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set result [dict create]
    foreach {whole name value} [regexp -all -inline -line {^(pm[12]\S*_deg) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "loop_subset: $path gives $name '$value'"
        }
        dict set result $name $value
    }
    foreach amp {1 2} {
        if {![dict exists $result pm${amp}_deg]} {
            error "loop_subset: $path has no pm${amp}_deg"
        }
    }
    return $result
}

# The state whose margin is the worst one.
proc worst_state {found amp} {
    set worst [dict get $found pm${amp}_deg]
    dict for {name value} $found {
        if {$value == $worst && [regexp "^pm${amp}_(p\[12\]_\\S+)_deg\$" $name -> state]} {
            return $state
        }
    }
    error "loop_subset: no state gives pm${amp}_deg"
}

proc compare {runs} {
    set samples [lsort -dictionary [lmap folder [glob -nocomplain -type d [file join $runs loop_states *_sample_*]] {
        file tail $folder
    }]]
    if {[llength $samples] == 0} {
        error "loop_subset: no sample folders in [file join $runs loop_states]"
    }
    puts "# Worst phase margin of each op-amp, worst states alone (bench loop) and all sixteen states"
    puts "# (bench loop_states), on the same mismatch samples; from tcl/loop_subset.tcl (make loop-subset)"
    puts [format "%-22s %9s %9s %-14s %9s %9s %-14s" sample A1_subset A1_all A1_state A2_subset A2_all A2_state]
    set worst [dict create]
    foreach sample $samples {
        if {![regexp {^(.*)_sample_} $sample -> corner]} {
            error "loop_subset: $sample names no corner"
        }
        set reduced [figures [file join $runs loop $sample post.log]]
        set full [figures [file join $runs loop_states $sample post.log]]
        set line [format "%-22s" $sample]
        foreach amp {1 2} {
            set subset [dict get $reduced pm${amp}_deg]
            set all [dict get $full pm${amp}_deg]
            append line [format " %9.3f %9.3f %-14s" $subset $all [worst_state $full $amp]]
            dict lappend worst $corner,$amp [list $subset $all]
        }
        puts $line
    }
    set same 1
    foreach corner [lsort -unique [lmap key [dict keys $worst] {lindex [split $key ,] 0}]] {
        set line [format "%-22s" "worst at $corner"]
        foreach amp {1 2} {
            set pairs [dict get $worst $corner,$amp]
            set subset [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 0}]]
            set all [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 1}]]
            append line [format " %9.3f %9.3f %-14s" $subset $all ""]
            if {$subset != $all} {
                set same 0
            }
        }
        puts $line
    }
    puts [expr {$same ? "# At every corner the subset gives the worst figure of all sixteen states for both op-amps."
        : "# At some corner the subset and all sixteen states give different worst figures."}]
    return $same
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/loop_subset.tcl RUNS"
    exit 2
}
if {[catch {compare [lindex $argv 0]} same]} {
    puts stderr "Error: $same"
    exit 1
}
exit [expr {$same ? 0 : 1}]
