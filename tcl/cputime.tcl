# The CPU time (user and system) of this process and of the children it has waited for, such as
# the ngspice, vvp and flow runs of a command bench; from /proc/self/stat, in seconds.
package require Tcl 8.6

namespace eval ::kulna::cputime {
    namespace export seconds parse
}

# Fields 14 to 17 of /proc/PID/stat are utime, stime, cutime and cstime in clock ticks. The
# process name in field 2 may hold spaces and parentheses, so fields are counted from its last ')'.
proc ::kulna::cputime::parse {stat ticks} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "cputime: no process name in '$stat'"
    }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$close + 1}] end]]
    # After the name: state is field 3, so utime (14) is the 12th here (index 11).
    if {[llength $fields] < 15} {
        error "cputime: '$stat' has too few fields"
    }
    set total 0
    foreach value [lrange $fields 11 14] {
        if {![string is entier -strict $value]} {
            error "cputime: '$value' in the stat line is not a tick count"
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

proc ::kulna::cputime::seconds {} {
    set stream [open /proc/self/stat r]
    set stat [read $stream]
    close $stream
    set ticks [string trim [exec getconf CLK_TCK]]
    if {![string is entier -strict $ticks] || $ticks <= 0} {
        error "cputime: getconf CLK_TCK gave '$ticks'"
    }
    return [parse $stat $ticks]
}
