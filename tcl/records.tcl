# Table of chosen figures from signoff's run folders: one line a run (corner, sample or swept
# parameters), one column a figure, misses included. A run that printed no such figure is listed
# as such and makes the exit status 1.
# Usage: tclsh tcl/records.tcl RUNS BENCH FIGURE ?FIGURE ...?, where RUNS/BENCH holds the run
# folders, each with its post.log (a deck's post), command.log (a command bench) or run.log.

proc printed {folder} {
    foreach name {post.log command.log run.log} {
        set path [file join $folder $name]
        if {[file readable $path]} {
            set stream [open $path r]
            set text [read $stream]
            close $stream
            set result [dict create]
            foreach {whole key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
                dict set result $key $value
            }
            if {[dict size $result] > 0} {
                return $result
            }
        }
    }
    return {}
}

proc table {runs bench names} {
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $runs $bench *]]]
    if {[llength $folders] == 0} {
        error "records: no run folders in [file join $runs $bench]"
    }
    set missing 0
    set width [tcl::mathfunc::max 3 {*}[lmap folder $folders {string length [file tail $folder]}]]
    puts [format "%-*s%s" $width run [join [lmap name $names {format " %16s" $name}] ""]]
    foreach folder $folders {
        set found [printed $folder]
        set line [format "%-*s" $width [file tail $folder]]
        foreach name $names {
            if {[dict exists $found $name] && [string is double -strict [dict get $found $name]]
                    && ![catch {expr {[dict get $found $name] * 1.0}}]} {
                append line [format " %16.6g" [dict get $found $name]]
            } else {
                append line [format " %16s" "none"]
                incr missing
            }
        }
        puts $line
    }
    return $missing
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tcl/records.tcl RUNS BENCH FIGURE ?FIGURE ...?"
    exit 2
}
if {[catch {table [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} missing]} {
    puts stderr "Error: $missing"
    exit 1
}
if {$missing > 0} {
    puts stderr "Error: $missing figures were not printed"
    exit 1
}
