# Runs kulna_seq through the stock OpenROAD flow and prints its routing and timing figures.
# Usage: tclsh flow/run.tcl ?FOLDER?; the flow works in FOLDER (default $SIGNOFF_DIR/flow, or
# build/flow outside signoff). setup_slack_ns and hold_slack_ns are the flow's worst over all its
# corners, with the 5 % derate of flow/constraint.sdc; then each corner is timed alone in OpenROAD
# (flow/corners.tcl), and the slow corner with the least setup slack is named.

package require json

namespace eval ::kulna::flow {}

proc ::kulna::flow::slurp {path} {
    if {![file readable $path]} {
        error "flow: no report $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc ::kulna::flow::metric {path key} {
    if {[catch {json::json2dict [slurp $path]} metrics]} {
        error "flow: $path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "flow: $path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
        error "flow: $key in $path is '$value', not a number"
    }
    return $value
}

# The figures of a finished flow folder, as a dict.
proc ::kulna::flow::figures {folder} {
    set logs [file join $folder logs sky130hd kulna_seq base]
    set reports [file join $folder reports sky130hd kulna_seq base]
    set report [file join $logs 6_report.json]
    set result [dict create \
        route_violations [expr {int([metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors])}] \
        setup_slack_ns [metric $report finish__timing__setup__ws] \
        hold_slack_ns [metric $report finish__timing__hold__ws] \
        area_um2 [metric $report finish__design__instance__area__stdcell] \
        cells [expr {int([metric $report finish__design__instance__count__stdcell])}]]

    # The final report must show both corners, and the derate must reach the final constraints.
    set final [slurp [file join $reports 6_finish.rpt]]
    foreach corner {slow fast} {
        if {![regexp "Corner: $corner\n" $final]} {
            error "flow: 6_finish.rpt shows no path at the $corner corner"
        }
    }
    set constraints [slurp [file join $folder results sky130hd kulna_seq base 6_final.sdc]]
    if {![regexp {set_timing_derate -early 0\.95} $constraints] || ![regexp {set_timing_derate -late 1\.05} $constraints]} {
        error "flow: the final constraints lost the 5 % derate"
    }
    return $result
}

# The timing corners of flow/config.mk as a list of {name liberty} pairs, from its CORNERS and
# NAME_LIB_FILES lines, with $(LIB_DIR) and $(PDK_ROOT) put in.
proc ::kulna::flow::corners {config pdk_root} {
    set text [slurp $config]
    if {![regexp -line {^LIB_DIR = (\S+)$} $text -> folder]} {
        error "flow: $config has no LIB_DIR"
    }
    set folder [string map [list {$(PDK_ROOT)} $pdk_root] $folder]
    if {![regexp -line {^export CORNERS = (.+)$} $text -> names]} {
        error "flow: $config has no CORNERS"
    }
    set result {}
    foreach name $names {
        set key [string toupper $name]_LIB_FILES
        if {![regexp -line "^export $key = (\\S+)\$" $text -> liberty]} {
            error "flow: $config has no $key"
        }
        lappend result [list $name [string map [list {$(LIB_DIR)} $folder] $liberty]]
    }
    return $result
}

# Worst setup and hold slack at each corner alone, by flow/corners.tcl in OpenROAD; a dict of
# corner -> {setup hold} in ns.
proc ::kulna::flow::corner_slacks {root folder} {
    set results [file join $folder results sky130hd kulna_seq base]
    set slacks [dict create]
    foreach pair [corners [file join $root flow config.mk] $::env(PDK_ROOT)] {
        lassign $pair name liberty
        set log [file join $folder corner_$name.log]
        if {[catch {exec env KULNA_RESULTS=$results KULNA_CORNER=$name KULNA_LIBERTY=$liberty \
                openroad -exit -no_init -no_splash [file join $root flow corners.tcl] > $log 2>@1}]} {
            error "flow: OpenROAD stopped on the $name corner; see $log"
        }
        if {![regexp -line "^corner $name setup_ns (\\S+) hold_ns (\\S+)\$" [slurp $log] -> setup hold]
                || ![string is double -strict $setup] || ![string is double -strict $hold]} {
            error "flow: no slacks of the $name corner in $log"
        }
        dict set slacks $name [list $setup $hold]
    }
    return $slacks
}

proc ::kulna::flow::run {root folder} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    file delete -force $folder
    file mkdir $folder
    # Yosys's abc hangs where TMPDIR is long.
    set ::env(TMPDIR) /tmp
    if {[catch {exec sh -c {cd "$1" && exec make -f "$2" DESIGN_CONFIG="$3" KULNA_ROOT="$4" NUM_CORES=2} sh \
            $folder [file join $::env(FLOW_HOME) Makefile] [file join $root flow config.mk] $root \
            > [file join $folder flow.log] 2>@1}]} {
        error "flow: the stock flow stopped; see [file join $folder flow.log]"
    }
    set result [figures $folder]
    dict for {name pair} [corner_slacks $root $folder] {
        lassign $pair setup hold
        dict set result setup_slack_${name}_ns $setup
        dict set result hold_slack_${name}_ns $hold
    }
    return $result
}

# The slow corner (a name starting with "slow") with the least setup slack.
proc ::kulna::flow::worst_slow {figures} {
    set worst {}
    dict for {name value} $figures {
        if {[regexp {^setup_slack_(slow\w*)_ns$} $name -> corner] && ($worst eq {} || $value < [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq {}} {
        error "flow: no slow corner was timed"
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 0} {
        set folder [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder [file join $env(SIGNOFF_DIR) flow]
    } else {
        set folder [file join $root build flow]
    }
    if {[catch {::kulna::flow::run $root $folder} figures]} {
        puts stderr "Error: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    lassign [::kulna::flow::worst_slow $figures] corner slack
    puts "worst slow corner: $corner, setup slack $slack ns"
    source [file join $root tcl cputime.tcl]
    puts [format "cpu_s = %.1f" [::kulna::cputime::seconds]]
}
