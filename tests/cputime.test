package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cputime.tcl]

# A stat line as Linux writes it, for a process named with a space and a parenthesis:
# utime 250, stime 50, cutime 1000, cstime 200 ticks.
set line {4242 (tcl sh) x) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 1000 200 20 0 1 0 5 1000 50}

test cputime-parse-1 {user, system and the children's ticks add up} -body {
    ::kulna::cputime::parse $line 100
} -result 15.0

test cputime-parse-2 {a line with no process name is refused} -body {
    ::kulna::cputime::parse {4242 S 1 2 3} 100
} -returnCodes error -match glob -result {cputime: no process name*}

test cputime-parse-3 {a line cut short is refused} -body {
    ::kulna::cputime::parse {4242 (tclsh) S 1 4242 4242 0 -1} 100
} -returnCodes error -match glob -result {cputime: * too few fields}

test cputime-parse-4 {a field that is no count is refused} -body {
    ::kulna::cputime::parse {4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 0 0 0 2.5 50 1000 200 20} 100
} -returnCodes error -match glob -result {cputime: '2.5'*}

test cputime-seconds-1 {this process's own time is a number of at least zero} -body {
    expr {[::kulna::cputime::seconds] >= 0}
} -result 1

cleanupTests
