# Runs kulna_seq through the stock OpenROAD flow and prints its routing and timing figures.
# Usage: tclsh flow/run.tcl ?FOLDER?; the flow works in FOLDER (default $SIGNOFF_DIR/flow, or
# build/flow outside signoff). Slacks are the worst of the slow and fast corners, with the 5 %
# derate of flow/constraint.sdc.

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
    return [figures $folder]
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
}
