package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl noise_check.tcl]

# 400 samples at 500 ns: 5 kHz bins, so the band holds bins 1 to 10.
proc tone {bin amplitude {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < 400} {incr index} {
        lappend samples [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $index / 400.0)}]
    }
    return $samples
}

test in-band-1 {a 0.2 V tone in band gives 0.1414 V rms, its offset removed} -body {
    format %.4f [::kulna::check::in_band_rms [tone 4 0.2 0.9]]
} -result 0.1414

test in-band-2 {a tone above 50 kHz gives nothing in band} -body {
    format %.6f [::kulna::check::in_band_rms [tone 60 0.2]]
} -result 0.000000

test in-band-3 {only the in-band one of two tones counts, whichever is larger} -body {
    list [format %.4f [::kulna::check::in_band_rms [lmap a [tone 3 0.1] b [tone 90 0.3] {expr {$a + $b}}]]] \
        [format %.4f [::kulna::check::in_band_rms [lmap a [tone 3 0.3] b [tone 90 0.1] {expr {$a + $b}}]]]
} -result {0.0707 0.2121}

test in-band-4 {no samples fail} -body {
    ::kulna::check::in_band_rms {}
} -returnCodes error -match glob -result {*too few*}

test rms-1 {the rms of a tone is its amplitude over root two, whatever its offset} -body {
    format %.4f [::kulna::check::rms [tone 7 0.5 0.3]]
} -result 0.3536

cleanupTests
