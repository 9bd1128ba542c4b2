# Convergence check of each transient bench's maximum step (make step-check): every figure that
# a row judges, at each step, against the same figure at the finest step. A step passes when it
# moves every figure by less than a tenth of that figure's margin to its nearest limit, and the
# largest step that passes with all finer ones is kept, at each corner run; the bench keeps the
# smallest of those. The reference counts as converged on a figure when the two finest steps
# agree, THD within 0.2 dB and any other figure within a hundredth of its margin; the record says
# which.
# With -reference, each corner's steps are judged against the finest step of a second set of runs
# of the same bench (a converged reference at a tighter tolerance) instead of their own finest.
# Usage: tclsh tcl/step_check.tcl ?-reference REFERENCE_RUNS? RUNS BENCH ?BENCH ...?, where
# RUNS/BENCH holds one run folder a
# step, named CORNER_maxstep_STEP and any other parameters (signoff sim --at maxstep=...), each
# with its post.log.

# Limits of every binding row, as {figure {min max}} pairs; "" where a side has none.
proc limits {paths} {
    set result {}
    foreach path $paths {
        set stream [open $path r]
        set text [read $stream]
        close $stream
        foreach block [lrange [regexp -all -inline -indices -line {^\[\[spec\]\]\s*$} $text] 0 end] {
            set start [lindex $block 1]
            set rest [string range $text $start+1 end]
            set stop [regexp -indices -line {^\[} $rest found]
            set body [expr {$stop ? [string range $rest 0 [lindex $found 0]-1] : $rest}]
            if {![regexp -line {^figure\s*=\s*"([^"]+)"} $body -> figure]} {
                error "step_check: a row of $path has no figure"
            }
            if {[regexp -line {^stretch\s*=\s*true} $body]} {
                continue
            }
            set low ""
            set high ""
            regexp -line {^min\s*=\s*(\S+)} $body -> low
            regexp -line {^max\s*=\s*(\S+)} $body -> high
            lappend result $figure [list $low $high]
        }
    }
    return $result
}

proc figures {path} {
    if {![file readable $path]} {
        error "step_check: no $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set result [dict create]
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

# Distance of a value to the nearest of its limits.
proc margin {value bounds} {
    lassign $bounds low high
    set found {}
    if {$low ne ""} {
        lappend found [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend found [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$found]
}

# One ladder: {step folder} pairs of one bench at one corner, finest first. Returns the step kept.
# With a converged reference (a second ladder's {step folder} pairs, finest first, run at a
# tighter tolerance), every step is judged against the reference's finest step instead, and the
# convergence line speaks of the reference.
proc ladder {bench corner steps judged {converged {}}} {
    if {[llength $converged]} {
        set reference [figures [file join [lindex $converged 0 1] post.log]]
        set kept ""
        puts "== $bench at $corner, against the converged reference's finest step [format %g [lindex $converged 0 0]] s"
    } else {
        set reference [figures [file join [lindex $steps 0 1] post.log]]
        set kept [lindex $steps 0 0]
        set converged $steps
        puts "== $bench at $corner, against the finest step [format %g [lindex $steps 0 0]] s"
    }
    set passing 1
    foreach entry $steps {
        lassign $entry step folder
        set found [figures [file join $folder post.log]]
        set line [format "  step %-8g" $step]
        set moved 0
        dict for {name bounds} $judged {
            foreach table [list $reference $found] {
                if {![dict exists $table $name] || ![string is double -strict [dict get $table $name]]
                        || [catch {expr {[dict get $table $name] * 1.0}}]} {
                    error "step_check: $bench at step $step printed no $name"
                }
            }
            set value [dict get $found $name]
            set room [tcl::mathfunc::min {*}[lmap pair $bounds {margin [dict get $reference $name] $pair}]]
            set shift [expr {abs($value - [dict get $reference $name])}]
            if {$room <= 0} {
                error "step_check: $bench misses its limit on $name at the finest step"
            }
            append line [format "  %s %.5g (moved %.3g, a tenth of the margin %.3g)" $name $value $shift [expr {$room / 10.0}]]
            if {$shift >= $room / 10.0} {
                set moved 1
            }
        }
        puts $line
        if {$moved} {
            set passing 0
        }
        if {$passing} {
            set kept $step
        }
    }
    # The reference is converged on a figure when the two finest steps agree: THD within 0.2 dB,
    # any other figure within a hundredth of its margin.
    if {[llength $converged] >= 2} {
        set reference [figures [file join [lindex $converged 0 1] post.log]]
        set next [figures [file join [lindex $converged 1 1] post.log]]
        dict for {name bounds} $judged {
            set room [tcl::mathfunc::min {*}[lmap pair $bounds {margin [dict get $reference $name] $pair}]]
            set apart [expr {abs([dict get $next $name] - [dict get $reference $name])}]
            set within [expr {[string match thd* $name] ? 0.2 : $room / 100.0}]
            puts [format "  %s at the two finest steps (%g and %g s): %.3g apart, %s (within %.3g)" \
                $name [lindex $converged 0 0] [lindex $converged 1 0] $apart \
                [expr {$apart < $within ? "converged" : "not converged"}] $within]
        }
    }
    if {$kept eq ""} {
        puts "  kept at $corner: none, no step is within a tenth of a margin of the reference"
        return ""
    }
    puts [format "  kept at %s: %g s" $corner $kept]
    return $kept
}

# Every corner's ladder of a bench; the step kept is the smallest that its corners keep.
proc steps_of {runs bench} {
    set ladders [dict create]
    foreach folder [glob -nocomplain -type d [file join $runs $bench *_maxstep_*]] {
        regexp {^(.*)_maxstep_([^_]+)} [file tail $folder] -> corner step
        dict lappend ladders $corner [list [expr {double($step)}] $folder]
    }
    return $ladders
}

proc check {runs bench limits {reference_runs ""}} {
    set ladders [steps_of $runs $bench]
    set references [expr {$reference_runs eq "" ? {} : [steps_of $reference_runs $bench]}]
    if {[dict size $ladders] == 0} {
        error "step_check: fewer than two steps of $bench in $runs"
    }
    # A figure that several rows judge is listed once, with the bounds of each.
    set judged [dict create]
    foreach {figure bounds} $limits {
        if {[string match $bench.* $figure]} {
            dict lappend judged [string range $figure [string length $bench]+1 end] $bounds
        }
    }
    if {[dict size $judged] == 0} {
        error "step_check: no row judges a figure of $bench"
    }
    set kept {}
    foreach corner [lsort [dict keys $ladders]] {
        set steps [lsort -real -index 0 [dict get $ladders $corner]]
        if {[llength $steps] < 2} {
            error "step_check: fewer than two steps of $bench at $corner in $runs"
        }
        set converged {}
        if {$reference_runs ne ""} {
            if {![dict exists $references $corner] || [llength [dict get $references $corner]] < 2} {
                error "step_check: fewer than two reference steps of $bench at $corner in $reference_runs"
            }
            set converged [lsort -real -index 0 [dict get $references $corner]]
        }
        lappend kept [ladder $bench $corner $steps $judged $converged]
    }
    if {"" in $kept} {
        puts "  kept: none"
        incr ::unkept
        return ""
    }
    set least [tcl::mathfunc::min {*}$kept]
    puts [format "  kept: %g s" $least]
    return $least
}

set reference_runs ""
if {[lindex $argv 0] eq "-reference"} {
    set reference_runs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/step_check.tcl ?-reference REFERENCE_RUNS? RUNS BENCH ?BENCH ...?"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set unkept 0
if {[catch {
    set limits [limits [list [file join $root signoff kulna_biquad.limits.toml] [file join $root signoff kulna_biquad.toml]]]
    puts "# Maximum step of each transient bench: each figure that a row judges at each step, against the"
    puts "# finest step, from tcl/step_check.tcl (make step-check)"
    foreach bench [lrange $argv 1 end] {
        check [lindex $argv 0] $bench $limits $reference_runs
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
if {$unkept > 0} {
    puts stderr "Error: $unkept bench(es) kept no step"
    exit 1
}
