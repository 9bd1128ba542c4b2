# Runs every tests/*.test, each in its own tclsh. A failing case that is listed in tests/misses is a known miss:
# it is still run and printed, and fails nothing. Any other failure exits 1.
package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tcltest.out]
file mkdir [file dirname $log]
file delete $log
# Cases that write files write them here, never in the checkout.
set scratch [file join [pwd] build tcltest]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 0 -outfile $log -errfile $log
tcltest::runAllTests

set stream [open $log r]
set text [read $stream]
close $stream
puts $text

set misses {}
if {[file exists [file join $here misses]]} {
    set stream [open [file join $here misses] r]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*([\w.:-]+)} $line -> name] && ![string match #* $line]} {
            lappend misses $name
        }
    }
    close $stream
}

set failed [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set failed [lsort -unique [lmap {whole name} $failed {set name}]]
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped count]} {
    puts "tcltest printed no totals"
    exit 1
}
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
foreach name $failed {
    puts [expr {$name in $misses ? "listed miss: $name" : "FAILED: $name"}]
}
if {$total == 0 || $skipped > 0} {
    puts "tcltest ran $total cases and skipped $skipped"
    exit 1
}
puts "$passed passed, $count failed"
exit [expr {[llength $unlisted] > 0}]
