package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools merge_fingers.tcl]

proc case {name} {
    set stream [open [file join $::here cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

test fingers-1 {three fingers, one turned round, become one device with the areas on their nets} -body {
    lindex [::kulna::fingers::merge [case fingers_extracted.spice]] 3
} -result {X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=3 as=1004 pd=12 ps=1512}

test fingers-2 {a device of another gate and a dummy stay apart; other lines stay as written} -body {
    set lines [::kulna::fingers::merge [case fingers_extracted.spice]]
    list [llength $lines] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} -result {9 {X3 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=3 as=3 pd=8 ps=8} {X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=4 as=4 pd=10 ps=10} {C0 Y VSS 1.5f}}

test fingers-3 {fingers of unequal length are not merged} -body {
    llength [::kulna::fingers::merge "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.6"]
} -result 2

test fingers-4 {a parameter a merge would lose is refused} -body {
    ::kulna::fingers::merge "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2"
} -returnCodes error -match glob -result {*mult, which a merge would lose}

test fingers-5 {a value that is no number is refused} -body {
    ::kulna::fingers::merge "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2u0 l=0.5"
} -returnCodes error -match glob -result {*'2u0' is not a number}

test fingers-6 {scale suffixes} -body {
    list [::kulna::fingers::number 1.5k] [::kulna::fingers::number 2meg] [::kulna::fingers::number 3u]
} -result {1500.0 2000000.0 3e-6}

cleanupTests
