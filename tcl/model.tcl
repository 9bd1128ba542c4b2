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
    # The swing deck's windows (benches/blocks/swing.sp): each integrator's reads at the end of
    # its hold phase, by clock, from its first step up to its turn and from there to its last
    # step down; then the overload's last clock at VDD and its last clock.
    variable swing {
        1 {first 248e-9 node v(xdut.v1) up 2 turn 31 down 71}
        2 {first 498e-9 node v(vout) up 74 turn 104 down 148}
    }
    variable overload {transistor 171 model 23 clocks 40}
    # the share a step may fall short, and the level about which the steps are nominal
    variable swing_error 0.01
    variable swing_middle {0.8 1.0}
    # V from SG within which VOUT counts as recovered
    variable recovered 0.05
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
    foreach name {c1 c2 c3 c4 ca cb cp1 cp2 c_vg1_v2 c_v1_vg2} {
        dict set result $name [figure $figures ${name}_ff ratios]
    }
    return $result
}

proc ::kulna::model::limits {root folder header netlist} {
    set figures [simulate $folder ota_swing [deck [file join $root benches blocks ota_swing.sp] $header $netlist]]
    list [figure $figures out_low ota_swing] [figure $figures out_high ota_swing]
}

# The swing deck's table and the level VIN takes in its overload.
proc ::kulna::model::swing {root folder header netlist} {
    set figures [simulate $folder swing [deck [file join $root benches blocks swing.sp] $header $netlist]]
    list [file join $folder swing.txt] [figure $figures vin_high swing]
}

# MODEL AND TRANSISTORS

# A bench of the model in Icarus at the given parameters (tone_tb by default, the corner50
# stimulus); returns its table's path.
proc ::kulna::model::icarus {root folder parameters {frequency 50e3} {clocks 161} {name model_corner50}
        {bench tone_tb} {settings {}}} {
    set options [list -g2012 -I [file join $root benches model] -o [file join $folder $name.vvp]]
    if {$bench eq "tone_tb"} {
        lappend options -P tone_tb.FREQUENCY=$frequency -P tone_tb.CLOCKS=$clocks
    }
    dict for {key value} [dict merge $parameters $settings] {
        lappend options -P $bench.$key=[format %.10g $value]
    }
    lappend options [file join $root model kulna_biquad.sv] [file join $root benches model $bench.sv]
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

# SWING AND OVERLOAD

# An op-amp's usable range from the reads of its integrator stepped up to its top and down to its
# bottom: the level at the start of the first step, past the middle, that falls more than the
# allowed share short of the mean step within the middle. Returns {low high}.
proc ::kulna::model::range_of {up down} {
    variable swing_error
    variable swing_middle
    lassign $swing_middle bottom top
    set result {}
    foreach reads [list $down $up] {
        set nominal {}
        foreach start [lrange $reads 0 end-1] end [lrange $reads 1 end] {
            if {min($start, $end) >= $bottom && max($start, $end) <= $top} {
                lappend nominal [expr {$end - $start}]
            }
        }
        if {[llength $nominal] == 0} {
            error "model: no step of the swing lies between $bottom and $top V"
        }
        set nominal [expr {[tcl::mathop::+ {*}$nominal] / [llength $nominal]}]
        set middle [expr {($bottom + $top) / 2.0}]
        set limit ""
        foreach start [lrange $reads 0 end-1] end [lrange $reads 1 end] {
            # only steps that start past the middle in the run's own direction
            if {($start - $middle) * $nominal <= 0} { continue }
            if {abs(($end - $start) / $nominal - 1.0) > $swing_error} {
                set limit $start
                break
            }
        }
        if {$limit eq ""} {
            error "model: the swing never fell [expr {100 * $swing_error}] % short; no limit found"
        }
        lappend result $limit
    }
    return $result
}

# Each op-amp's range from the swing deck's table, as {A1_LOW .. A1_HIGH .. A2_LOW .. A2_HIGH ..}.
proc ::kulna::model::swing_limits {path} {
    variable swing
    variable period
    set table [read_table $path]
    set times [::kulna::measure::column $table time]
    set result {}
    dict for {integrator reading} $swing {
        set values [::kulna::measure::column $table [dict get $reading node]]
        foreach part {up down} from {up turn} to {turn down} {
            set count [expr {[dict get $reading $to] - [dict get $reading $from] + 1}]
            set first [expr {[dict get $reading first] + [dict get $reading $from] * $period}]
            set $part [sample $times $values [instants $first $period $count]]
        }
        lassign [range_of $up $down] low high
        dict set result A${integrator}_LOW $low
        dict set result A${integrator}_HIGH $high
    }
    return $result
}

# Clocks VOUT takes after VIN's last clock at VDD to come and stay within the allowed distance of
# SG, read 2 ns before each rising edge; the table may be the deck's or the model's.
proc ::kulna::model::recovery {path last} {
    variable overload
    variable period
    variable recovered
    set table [read_table $path]
    set reads [sample [::kulna::measure::column $table time] [::kulna::measure::column $table v(vout)] \
        [instants [expr {248e-9 + ($last + 1) * $period}] $period [dict get $overload clocks]]]
    set clocks ""
    for {set index [expr {[llength $reads] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $reads $index] - 0.9) >= $recovered} {
            set clocks [expr {$index + 2}]
            break
        }
    }
    if {$clocks eq "" } {
        return 1
    }
    if {$clocks > [llength $reads]} {
        error "model: VOUT had not recovered [dict get $overload clocks] clocks after the overload"
    }
    return $clocks
}

# The model's own pin bench in Icarus (benches/model/pins_tb.sv) at the default parameters: its
# failed checks, plus one for each pin that a case makes unknown and the model's $error does not
# name; and its start-up time without IRST, in us.
proc ::kulna::model::pins {root folder} {
    set image [file join $folder pins_tb.vvp]
    set sources [list [file join $root model kulna_biquad.sv] [file join $root benches model pins_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources > [file join $folder pins_tb.build.log] 2>@1}]} {
        error "model: iverilog failed on pins_tb; see [file join $folder pins_tb.build.log]"
    }
    set log [file join $folder pins_tb.log]
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        error "model: vvp failed on pins_tb; see $log"
    }
    set stream [open $log r]
    set output [read $stream]
    close $stream
    pin_figures $output
}

# Figures of the pin bench's output: failures and the start-up time (us).
proc ::kulna::model::pin_figures {output} {
    foreach name {checks failures startup_ns} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "model: pins_tb printed no $name"
        }
        set found($name) $value
    }
    if {$found(checks) == 0} {
        error "model: pins_tb made no check"
    }
    set failures $found(failures)
    set errors [regexp -all -inline -line {^ERROR: .*$} $output]
    foreach pin {MODE1 MODE0 IRST CLK {VIN is nan} {VIN is inf}} {
        if {[lsearch -glob $errors "*kulna_biquad: *$pin *"] < 0} {
            incr failures
        }
    }
    dict create pin_failures $failures startup_us [expr {$found(startup_ns) / 1000.0}]
}

# The model's parameters at one corner, by the names of its module; the output ranges come from
# the swing deck's table.
proc ::kulna::model::parameters {root folder header netlist swing_table} {
    lassign [gains $root $folder $header $netlist] a1 a2
    set r1 [residual $root $folder $header $netlist 1]
    set r2 [residual $root $folder $header $netlist 2]
    set capacitors [capacitors $root $folder $header $netlist]
    set result [dict create A1_GAIN $a1 A2_GAIN $a2 A1_RESIDUAL $r1 A2_RESIDUAL $r2]
    set result [dict merge $result [swing_limits $swing_table]]
    dict for {name value} $capacitors {
        dict set result [string toupper $name] $value
    }
    return $result
}

proc ::kulna::model::run {root folder header netlist} {
    # The bench decks call $ROOT/tools/ngspice_cpu.sh, as under signoff.
    set ::env(ROOT) $root
    spiceinit $folder
    lassign [swing $root $folder $header $netlist] swing_table vin_high
    set parameters [parameters $root $folder $header $netlist $swing_table]
    set stream [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $stream [format "%s %.10g" $name $value]
    }
    close $stream
    set model [corner50_gain [icarus $root $folder $parameters]]
    simulate $folder corner50 [deck [file join $root benches corner50.sp] $header $netlist]
    set transistor [corner50_gain [file join $folder corner50.txt]]

    # the overload on the transistors (the swing deck's last window) and on the model
    variable overload
    set transistor_recovery [recovery $swing_table [dict get $overload transistor]]
    set model_recovery [recovery [icarus $root $folder $parameters 0 0 model_overload overload_tb \
        [dict create VIN_HIGH $vin_high]] [dict get $overload model]]
    lassign [limits $root $folder $header $netlist] rail_low rail_high
    set pins [pins $root $folder]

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
    puts [format "out_low = %.6g" $rail_low]
    puts [format "out_high = %.6g" $rail_high]
    foreach name {A1_LOW A1_HIGH A2_LOW A2_HIGH} {
        puts [format "%s = %.6g" [string tolower $name] [dict get $parameters $name]]
    }
    puts "overload_recovery_clocks = $transistor_recovery"
    puts "model_overload_recovery_clocks = $model_recovery"
    puts "overload_recovery_difference_clocks = [expr {$model_recovery - $transistor_recovery}]"
    foreach name {C1 C2 C3 C4 CA CB CP1 CP2 C_VG1_V2 C_V1_VG2} {
        puts [format "%s_ff = %.6g" [string tolower $name] [dict get $parameters $name]]
    }
    puts "model_pin_failures = [dict get $pins pin_failures]"
    puts [format "model_startup_us = %.4g" [dict get $pins startup_us]]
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
    source [file join $here cputime.tcl]
    puts [format "cpu_s = %.1f" [::kulna::cputime::seconds]]
}
