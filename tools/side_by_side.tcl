# Each row's figure with the blocks on their schematics and with the drawn blocks extracted, side
# by side, from the values.csv files of two signoff sim runs of the same benches, with the row's
# margin (the schematic figure's distance to its nearest limit) and how far extraction moved it.
# A move of more than a tenth of the margin is marked "cause needed".
# Usage: tclsh tools/side_by_side.tcl LIMITS_TOML_LIST SCHEMATIC_CSV_LIST EXTRACTED_CSV_LIST
package require Tcl 8.6

namespace eval ::kulna::sbs {}

# The text of each [[spec]] row of the TOML files, from the line after [[spec]] to the next line
# that opens a table.
proc ::kulna::sbs::blocks {paths} {
    set blocks {}
    foreach path $paths {
        set stream [open $path r]
        set text [read $stream]
        close $stream
        set block ""
        set open 0
        foreach line [split $text \n] {
            if {[string match {\[*} $line]} {
                if {$open} {
                    lappend blocks [list $path $block]
                }
                set open [expr {$line eq {[[spec]]}}]
                set block ""
            } elseif {$open} {
                append block $line \n
            }
        }
        if {$open} {
            lappend blocks [list $path $block]
        }
    }
    return $blocks
}

proc ::kulna::sbs::name {path block} {
    if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
        error "side_by_side: a spec row with no name in $path"
    }
    return $name
}

# Limits of each [[spec]] row of the TOML files: a dict name -> {min max}, "" where absent.
proc ::kulna::sbs::limits {paths} {
    set result [dict create]
    foreach item [blocks $paths] {
        lassign $item path block
        set low ""
        set high ""
        regexp -line {^min = (\S+)} $block -> low
        regexp -line {^max = (\S+)} $block -> high
        dict set result [name $path $block] [list $low $high]
    }
    return $result
}

# The corners of each row that names its own: a dict name -> list of corners.
proc ::kulna::sbs::corners {paths} {
    set result [dict create]
    foreach item [blocks $paths] {
        lassign $item path block
        if {[regexp -line {^corners = \[(.*)\]} $block -> list]} {
            dict set result [name $path $block] [regexp -all -inline {[^", ]+} $list]
        }
    }
    return $result
}

# The rows of a values.csv: a dict "row corner" -> value.
proc ::kulna::sbs::values {paths} {
    set result [dict create]
    foreach path $paths {
        set stream [open $path r]
        set lines [split [string trim [read $stream]] \n]
        close $stream
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "side_by_side: $path does not start with signoff's values.csv header"
        }
        foreach line [lrange $lines 1 end] {
            lassign [split $line ,] row where value
            if {![string is double -strict $value]} {
                error "side_by_side: '$line' in $path has no number"
            }
            dict set result [list $row $where] $value
        }
    }
    return $result
}

# Margin of a value against {min max}: the distance to the nearest limit (negative if outside).
proc ::kulna::sbs::margin {value bounds} {
    lassign $bounds low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {$margins eq {}} {
        error "side_by_side: a row with no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Lines of the side-by-side table; a row that names its corners is listed at those alone, and a
# figure that did not move needs no cause, whatever its margin.
proc ::kulna::sbs::table {limits schematic extracted {corners {}}} {
    set lines [list [format "%-24s %-8s %12s %12s %10s %10s %8s  %s" row corner schematic extracted moved margin moved% note]]
    foreach key [lsort [dict keys $schematic]] {
        lassign $key row corner
        if {![dict exists $limits $row]} {
            continue
        }
        if {[dict exists $corners $row] && [lindex $corner 0] ni [dict get $corners $row]} {
            continue
        }
        set before [dict get $schematic $key]
        if {![dict exists $extracted $key]} {
            lappend lines [format "%-24s %-8s %12.6g %12s %10s %10s %8s  %s" $row $corner $before - - - - "no extracted run"]
            continue
        }
        set after [dict get $extracted $key]
        set margin [margin $before [dict get $limits $row]]
        set moved [expr {$after - $before}]
        if {$moved == 0} {
            set share 0.0
        } else {
            set share [expr {$margin > 0 ? 100.0 * abs($moved) / $margin : inf}]
        }
        set note [expr {$share > 10.0 ? "cause needed" : ""}]
        lappend lines [format "%-24s %-8s %12.6g %12.6g %10.3g %10.4g %8.2f  %s" $row $corner $before $after $moved $margin $share $note]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/side_by_side.tcl LIMITS_TOML_LIST SCHEMATIC_CSV_LIST EXTRACTED_CSV_LIST"
        exit 2
    }
    lassign $argv limit_files schematic_files extracted_files
    if {[catch {
        set lines [::kulna::sbs::table [::kulna::sbs::limits $limit_files] \
            [::kulna::sbs::values $schematic_files] [::kulna::sbs::values $extracted_files] \
            [::kulna::sbs::corners $limit_files]]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts [join $lines \n]
}
