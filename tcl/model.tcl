# Model bench of kulna_biquad: the real-number model's parameters from block benches at one
# corner, then the model in Icarus and the transistor filter on the same corner50 stimulus.
#
# Run by signoff as a command bench: tclsh tcl/model.tcl, with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set. Every deck runs in SIGNOFF_DIR; nothing is cached between runs.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here noise.tcl]

namespace eval ::kulna::model {
    namespace import ::kulna::measure::*
    variable period 500e-9
    # corner50 as the configuration reads it: 80 clocks from clock 80, the tone on bin 2
    variable corner50 {first 248e-9 skip 80 count 80 bin 2}
    # settle_int1 and settle_int2 as the configuration reads them
    variable settle {1 {first 248e-9 skip 4 count 15 node v(xdut.v1)} 2 {first 498e-9 skip 4 count 33 node v(vout)}}
}

# DECKS

# A bench deck made runnable in another folder: its title, the corner's header and cells, then
# its body with each relative .include made absolute.
proc ::kulna::model::deck {path header netlist} {
    set stream [open $path r]
    set lines [split [read $stream] \n]
    close $stream
    set folder [file dirname [file normalize $path]]
    set text "[lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include \"[file normalize [file join $folder $name]]\""
        }
        append text $line\n
    }
    return $text
}

# The same settings as signoff's own decks: one thread, HSPICE-compatible parameters.
proc ::kulna::model::spiceinit {folder} {
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $stream
}

# Runs a deck in the folder and returns the figures it printed as a dict.
proc ::kulna::model::simulate {folder name text} {
    set stream [open [file join $folder $name.sp] w]
    puts -nonewline $stream $text
    close $stream
    set log [file join $folder $name.log]
    set failed [catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp"} sh $folder $name > $log 2>@1}]
    set stream [open $log r]
    set output [read $stream]
    close $stream
    if {$failed} {
        error "model: ngspice failed on $name; see $log"
    }
    if {[regexp -line {^\s*(Error|ERROR)\M.*} $output line]} {
        error "model: ngspice said '$line' in $name; see $log"
    }
    set figures [dict create]
    foreach {whole key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

# A figure a bench printed; NaN and words are no figure.
proc ::kulna::model::figure {figures name bench} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
            || [catch {expr {[dict get $figures $name] * 1.0}}]} {
        error "model: bench $bench printed no $name"
    }
    return [dict get $figures $name]
}

# Samples once a clock of one column, as the configuration's reading of a bench takes them.
proc ::kulna::model::clocked {table column reading {scale 1.0}} {
    variable period
    set first [expr {[dict get $reading first] + [dict get $reading skip] * $period}]
    set at [lmap instant [instants $first $period [dict get $reading count]] {expr {$instant * $scale}}]
    return [sample [::kulna::measure::column $table time] [::kulna::measure::column $table $column] $at]
}

# Gain on one bin of a table of v(vin_source) and v(vout), read as the reading says.
proc ::kulna::model::record_gain {path reading bin} {
    set table [read_table $path]
    gain_db [clocked $table v(vin_source) $reading] [clocked $table v(vout) $reading] $bin
}

proc ::kulna::model::corner50_gain {path} {
    variable corner50
    record_gain $path $corner50 [dict get $corner50 bin]
}

# PARAMETERS

# DC gain of each op-amp from ota_ac: loop gain at 1 kHz over the feedback factor, at A1's P1
# network and load and A2's P2 ones, output at 0.9 V.
proc ::kulna::model::gains {root folder header netlist} {
    set figures [simulate $folder ota_ac [deck [file join $root benches blocks ota_ac.sp] $header $netlist]]
    set result {}
    foreach case {069 089} {
        set loop [figure $figures loop_db_1k_b$case ota_ac]
        set beta [figure $figures beta_$case ota_ac]
        lappend result [expr {10.0 ** ($loop / 20.0) / $beta}]
    }
    return $result
}

# Unsettled share of each integrator's step, the mean over its settle bench's steps.
proc ::kulna::model::residual {root folder header netlist integrator} {
    variable settle
    set bench settle_int$integrator
    simulate $folder $bench [deck [file join $root benches blocks $bench.sp] $header $netlist]
    set reading [dict get $settle $integrator]
    set node [dict get $reading node]
    set fast [clocked [read_table [file join $folder ${bench}_fast.txt]] $node $reading]
    set slow [clocked [read_table [file join $folder ${bench}_slow.txt]] $node $reading 2.0]
    set found [residuals $fast $slow]
    return [expr {-[tcl::mathop::+ {*}$found] / [llength $found]}]
}

proc ::kulna::model::capacitors {root folder header netlist} {
    set figures [simulate $folder ratios [deck [file join $root benches blocks ratios.sp] $header $netlist]]
    set result [dict create]
    foreach name {c1 c2 c3 c4 ca cb cp1 cp2} {
        dict set result $name [figure $figures ${name}_ff ratios]
    }
    return $result
}

proc ::kulna::model::limits {root folder header netlist} {
    set figures [simulate $folder ota_swing [deck [file join $root benches blocks ota_swing.sp] $header $netlist]]
    list [figure $figures out_low ota_swing] [figure $figures out_high ota_swing]
}

# MODEL AND TRANSISTORS

# The model's tone bench in Icarus at the given parameters; returns the table's path.
proc ::kulna::model::icarus {root folder parameters {frequency 50e3} {clocks 161} {name model_corner50}} {
    set options [list -g2012 -o [file join $folder $name.vvp] -P tone_tb.FREQUENCY=$frequency -P tone_tb.CLOCKS=$clocks]
    dict for {key value} $parameters {
        lappend options -P tone_tb.$key=[format %.10g $value]
    }
    lappend options [file join $root model kulna_biquad.sv] [file join $root benches model tone_tb.sv]
    if {[catch {exec iverilog {*}$options > [file join $folder $name.build.log] 2>@1}]} {
        error "model: iverilog failed; see [file join $folder $name.build.log]"
    }
    set table [file join $folder $name.txt]
    file delete $table
    if {[catch {exec vvp -n [file join $folder $name.vvp] +table=$table > [file join $folder $name.log] 2>@1}]} {
        error "model: vvp failed; see [file join $folder $name.log]"
    }
    return $table
}

# The model's parameters at one corner, by the names of its module.
proc ::kulna::model::parameters {root folder header netlist} {
    lassign [gains $root $folder $header $netlist] a1 a2
    set r1 [residual $root $folder $header $netlist 1]
    set r2 [residual $root $folder $header $netlist 2]
    lassign [limits $root $folder $header $netlist] low high
    set capacitors [capacitors $root $folder $header $netlist]
    set result [dict create A1_GAIN $a1 A2_GAIN $a2 A1_RESIDUAL $r1 A2_RESIDUAL $r2 OUT_LOW $low OUT_HIGH $high]
    dict for {name value} $capacitors {
        dict set result [string toupper $name] $value
    }
    return $result
}

proc ::kulna::model::run {root folder header netlist} {
    spiceinit $folder
    set parameters [parameters $root $folder $header $netlist]
    set stream [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $stream [format "%s %.10g" $name $value]
    }
    close $stream
    set model [corner50_gain [icarus $root $folder $parameters]]
    simulate $folder corner50 [deck [file join $root benches corner50.sp] $header $netlist]
    set transistor [corner50_gain [file join $folder corner50.txt]]

    # ratio errors against the drawn counts
    lassign [::kulna::noise::counts $netlist] counts
    set errors {}
    foreach {name top bottom} {c1_ca C1 CA c3_ca C3 CA c4_ca C4 CA c2_cb C2 CB} {
        set measured [expr {[dict get $parameters $top] / [dict get $parameters $bottom]}]
        set drawn [expr {double([dict get $counts [string index $top 1]]) / [dict get $counts [string index $bottom 1]]}]
        lappend errors ${name}_error_pct [expr {100.0 * ($measured / $drawn - 1.0)}]
    }

    puts [format "gain_db = %.6g" $model]
    puts [format "transistor_gain_db = %.6g" $transistor]
    puts [format "error_db = %.6g" [expr {abs($model - $transistor)}]]
    puts [format "a1_gain_db = %.6g" [expr {20.0 * log10([dict get $parameters A1_GAIN])}]]
    puts [format "a2_gain_db = %.6g" [expr {20.0 * log10([dict get $parameters A2_GAIN])}]]
    puts [format "a1_residual_pct = %.6g" [expr {100.0 * [dict get $parameters A1_RESIDUAL]}]]
    puts [format "a2_residual_pct = %.6g" [expr {100.0 * [dict get $parameters A2_RESIDUAL]}]]
    puts [format "out_low = %.6g" [dict get $parameters OUT_LOW]]
    puts [format "out_high = %.6g" [dict get $parameters OUT_HIGH]]
    foreach name {C1 C2 C3 C4 CA CB CP1 CP2} {
        puts [format "%s_ff = %.6g" [string tolower $name] [dict get $parameters $name]]
    }
    foreach {name value} $errors {
        puts [format "%s = %.4g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; this runs as a signoff command bench"
            exit 1
        }
    }
    if {[catch {::kulna::model::run [file dirname $here] $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST)} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
