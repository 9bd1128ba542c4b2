# Writes an extracted netlist with the parallel fingers of each MOS device merged into one device,
# as the schematic draws them: Magic extracts every finger as a device of its own, and a drawn
# op-amp of some 300 fingers makes every filter bench about six times slower than the schematic's
# dozen devices with nf. Fingers merge where model, gate, bulk, the pair of drain and source nets,
# W and L all agree; the merged device has W the sum, nf the count, and on each of its two nets
# the sum of the fingers' junction areas and perimeters there. Every other line (capacitors,
# resistors, MIM units, the subcircuit's lines) is kept as Magic wrote it.
# Usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice
package require Tcl 8.6

namespace eval ::kulna::fingers {
    namespace export merge
}

# Joins continuation lines ("+ ...") onto the line they continue.
proc ::kulna::fingers::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A SPICE number with its scale suffix (1.5k, 3u, 2meg) as a plain number.
proc ::kulna::fingers::number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "merge_fingers: '$text' is not a number"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# A MOS instance line as a dict, or {} if the line is no MOS instance of the kit.
proc ::kulna::fingers::mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
            || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        return {}
    }
    set device [dict create name [lindex $words 0] d [lindex $words 1] g [lindex $words 2] \
        s [lindex $words 3] b [lindex $words 4] model [lindex $words 5]]
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
            error "merge_fingers: '$word' in '$line' is no parameter"
        }
        dict set parameters [string tolower $key] [number $value]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "merge_fingers: '$line' has no $key"
        }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 0.0
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {w l ad as pd ps}} {
            error "merge_fingers: '$line' has $key, which a merge would lose"
        }
    }
    dict set device parameters $parameters
    return $device
}

# The merged netlist's lines from an extracted netlist's text.
proc ::kulna::fingers::merge {text} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line [logical_lines $text] {
        set device [mos $line]
        if {$device eq {}} {
            lappend out [list line $line]
            continue
        }
        set p [dict get $device parameters]
        set ends [lsort [list [dict get $device d] [dict get $device s]]]
        set key [list [dict get $device model] [dict get $device g] [dict get $device b] $ends \
            [dict get $p w] [dict get $p l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [list]
            lappend out [list group $key]
        }
        dict lappend groups $key $device
    }
    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set devices [dict get $groups $value]
        set first [lindex $devices 0]
        set drain [dict get $first d]
        set source [dict get $first s]
        set width 0.0
        set area [dict create $drain 0.0 $source 0.0]
        set perimeter [dict create $drain 0.0 $source 0.0]
        foreach device $devices {
            set p [dict get $device parameters]
            set width [expr {$width + [dict get $p w]}]
            dict set area [dict get $device d] [expr {[dict get $area [dict get $device d]] + [dict get $p ad]}]
            dict set perimeter [dict get $device d] [expr {[dict get $perimeter [dict get $device d]] + [dict get $p pd]}]
            dict set area [dict get $device s] [expr {[dict get $area [dict get $device s]] + [dict get $p as]}]
            dict set perimeter [dict get $device s] [expr {[dict get $perimeter [dict get $device s]] + [dict get $p ps]}]
        }
        set count [llength $devices]
        set l [dict get [dict get $first parameters] l]
        if {$drain eq $source} {
            # a device with both ends on one net: its areas all sit on that net, halved each side
            set ad [expr {[dict get $area $drain] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perimeter $drain] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $area $drain]
            set as [dict get $area $source]
            set pd [dict get $perimeter $drain]
            set ps [dict get $perimeter $source]
        }
        lappend lines [format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $first name] $drain [dict get $first g] $source [dict get $first b] \
            [dict get $first model] $width $l $count $ad $as $pd $ps]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    if {[catch {
        set stream [open $in r]
        set text [read $stream]
        close $stream
        set lines [::kulna::fingers::merge $text]
        set stream [open $out w]
        puts $stream "* Written by tools/merge_fingers.tcl from $in: parallel MOS fingers merged"
        puts $stream [join $lines \n]
        close $stream
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
