# Spectrum of the tone bench's output, each bin against the fundamental, for the datasheet:
# 256 samples once a clock from clock 80, as the THD row reads them.
# Usage: tclsh tools/spectrum.tcl TONE_TABLE > SPECTRUM

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]
namespace import ::kulna::measure::*

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/spectrum.tcl TONE_TABLE"
    exit 2
}
if {[catch {
    set table [read_table [lindex $argv 0]]
    set samples [sample [column $table time] [column $table v(vout)] [instants [expr {248e-9 + 80 * 500e-9}] 500e-9 256]]
    set fundamental [tone $samples 1]
    set lines {}
    for {set bin 1} {$bin < 128} {incr bin} {
        lassign [::kulna::measure::bin $samples $bin] real imaginary
        set magnitude [expr {max(hypot($real, $imaginary), 1e-12)}]
        lappend lines [format "%.1f %.2f" [expr {$bin * 2e6 / 256}] [expr {20.0 * log10($magnitude / $fundamental)}]]
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts "# Tone bench output at ss_cold, 0.8 Vpp at 7.8125 kHz: each bin in dB against the fundamental."
puts "# Written by tools/spectrum.tcl (make thd-spectrum) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from bench tone's table of the last make test."
puts "frequency_hz level_db"
puts [join $lines \n]
