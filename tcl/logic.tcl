# Logic bench of kulna_seq: the self-checking bench around the biquad model and the reset test,
# both in Icarus. Prints bench_failures, checks and reset_unknowns.
# Usage: tclsh tcl/logic.tcl ?FOLDER?; it builds in FOLDER (default $SIGNOFF_DIR, or build/logic).

namespace eval ::kulna::logic {}

# Compiles and runs one bench; returns what it printed.
proc ::kulna::logic::simulate {folder name sources} {
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources > [file join $folder $name.build.log] 2>@1}]} {
        error "logic: iverilog failed on $name; see [file join $folder $name.build.log]"
    }
    if {[catch {exec vvp -n $image > [file join $folder $name.log] 2>@1}]} {
        error "logic: vvp failed on $name; see [file join $folder $name.log]"
    }
    set stream [open [file join $folder $name.log] r]
    set output [read $stream]
    close $stream
    return $output
}

proc ::kulna::logic::count {output name bench} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "logic: $bench printed no $name"
    }
    return $value
}

# Failures of the sequencer bench's output; a bench that checked nothing has passed nothing.
proc ::kulna::logic::failures {output} {
    set failures [count $output bench_failures seq_tb]
    if {[count $output checks seq_tb] == 0} {
        incr failures
    }
    return $failures
}

proc ::kulna::logic::run {root folder} {
    file mkdir $folder
    set sequencer [file join $root rtl kulna_seq.sv]
    set output [simulate $folder seq_tb [list $sequencer [file join $root model kulna_biquad.sv] \
        [file join $root benches logic seq_tb.sv]]]
    foreach line [split $output \n] {
        if {[string match FAIL* $line]} {
            puts stderr $line
        }
    }
    set result [dict create bench_failures [failures $output] checks [count $output checks seq_tb]]

    set output [simulate $folder reset_tb [list $sequencer [file join $root benches logic reset_tb.sv]]]
    if {[count $output checks reset_tb] == 0} {
        error "logic: the reset test made no check"
    }
    dict set result reset_unknowns [count $output reset_unknowns reset_tb]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 0} {
        set folder [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    if {[catch {::kulna::logic::run $root $folder} figures]} {
        puts stderr "Error: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    source [file join $root tcl cputime.tcl]
    puts [format "cpu_s = %.1f" [::kulna::cputime::seconds]]
}
