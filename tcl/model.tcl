# Model bench of kulna_biquad: the real-number model's parameters from block benches at one
# corner, then the model in Icarus and the transistor filter on the same corner50 stimulus, and
# on the same overloads (benches/model/overload.sp and overload_tb.sv).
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
    # The swing deck's staircases (benches/blocks/swing.sp): each integrator in its own test mode
    # stepped a clock at a time from the reset level, up to its top and down to its bottom, by the
    # charge of its input branch at the given VIN from SG, as the swing deck's transient of the
    # whole filter ran them before it became a DC sweep: integrator 1 by C1 at 0.2 V (50 mV a
    # clock), 29 steps up and 40 down; integrator 2 by C2 at 0.4 V (44 mV a clock), 30 up and 44 down.
    variable staircase {
        1 {input C1 feedback CA parasitic CP1 volts 0.2 start 0.6 up 29 down 40}
        2 {input C2 feedback CB parasitic CP2 volts 0.4 start 0.6 up 30 down 44}
    }
    # the share a step may fall short, and the level about which the steps are nominal
    variable swing_error 0.01
    variable swing_middle {0.8 1.0}
    # V, the op-amp's excess input that names each knee of its compression
    variable knees {1MV 1e-3 5MV 5e-3}
    # V, the outputs about SG over which the linear part of the op-amp's need is fitted
    variable linear {0.6 1.2}
    # The overload deck's windows (benches/model/overload.sp), by the clock in whose P1 VIN
    # changes: the coarse case (VIN at VDD until clock 23, read to within 50 mV of SG), then each
    # overload's return (overload_up returns downward) and an in-range step of the same size in
    # each direction, 100 clocks each.
    variable overload {coarse 23 coarse_reads 36}
    variable windows {
        step_up 60 overload_up 200 step_down 300 overload_down 440
    }
    variable window 100
    # the clocks over which the model's VOUT is compared read by read with the transistors': each
    # in-range step's window, and each overload with its return
    variable spans {steps {60 159 300 399} overloads {160 299 400 539}}
    # V, the tolerances of the recovery figures, by their names
    variable tolerances {1mv 1e-3 02mv 2e-4}
    # V from SG within which VOUT counts as recovered in the coarse case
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

# The swing deck's table: the op-amp's output against the input it needs, over its range.
proc ::kulna::model::swing {root folder header netlist} {
    simulate $folder swing [deck [file join $root benches blocks swing.sp] $header $netlist]
    file join $folder swing.txt
}

# The overload deck's table (benches/model/overload.sp).
proc ::kulna::model::overload_run {root folder header netlist} {
    simulate $folder overload [deck [file join $root benches model overload.sp] $header $netlist]
    file join $folder overload.txt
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

# The op-amp's DC curve from the swing deck's table: {outputs needs}, by rising output, with the
# points where the output stands at a rail (within 0.1 mV of the sweep's ends) left out, since
# there the output no longer tells the input. At ss_cold the last point before the top rail, 0.17
# mV below it, shows an excess of 9.9 mV. In the middle the need moves by microvolts and carries
# the operating point's own rounding, so only the outputs must rise.
proc ::kulna::model::curve {path} {
    set table [read_table $path]
    set outputs [::kulna::measure::column $table v(out)]
    set needs [::kulna::measure::column $table need]
    set bottom [tcl::mathfunc::min {*}$outputs]
    set top [tcl::mathfunc::max {*}$outputs]
    set pairs {}
    foreach output $outputs need $needs {
        if {$output > $bottom + 1e-4 && $output < $top - 1e-4} {
            lappend pairs [list $output $need]
        }
    }
    set pairs [lsort -real -unique -index 0 $pairs]
    if {[llength $pairs] < 10} {
        error "model: the swing deck's curve holds [llength $pairs] points"
    }
    list [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]
}

# Linear interpolation in ascending xs; outside them, the end value's level is an error.
proc ::kulna::model::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "model: $x lies outside the curve ([lindex $xs 0] to [lindex $xs end])"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# The op-amp's need less its linear part: the line fitted by least squares to the curve between
# the outputs of variable linear, through its value at SG (0.9 V). Returns the excess at each point.
proc ::kulna::model::excess {outputs needs} {
    variable linear
    lassign $linear from to
    set at [interpolate $outputs $needs 0.9]
    set sxx 0.0
    set sxy 0.0
    foreach output $outputs need $needs {
        if {$output >= $from && $output <= $to} {
            set sxx [expr {$sxx + ($output - 0.9) ** 2}]
            set sxy [expr {$sxy + ($output - 0.9) * ($need - $at)}]
        }
    }
    if {$sxx <= 0.0} {
        error "model: the curve has no points between $from and $to V"
    }
    set slope [expr {$sxy / $sxx}]
    lmap output $outputs need $needs {expr {$need - $at - $slope * ($output - 0.9)}}
}

# The model's compression: the output levels, each side of SG, at which the op-amp's excess
# input first reaches each knee of variable knees, moving out from SG. Returns
# {KNEE_LOW_1MV .. KNEE_LOW_5MV .. KNEE_HIGH_1MV .. KNEE_HIGH_5MV ..}. The second knee is 5 mV,
# since at ss_cold the output reaches its top rail at an excess of 9.9 mV.
proc ::kulna::model::knees {outputs needs} {
    variable knees
    set excesses [excess $outputs $needs]
    set result [dict create]
    foreach {name level} $knees {
        foreach side {LOW HIGH} sign {-1 1} {
            set found ""
            set indices {}
            for {set index 0} {$index < [llength $outputs]} {incr index} { lappend indices $index }
            if {$side eq "LOW"} { set indices [lreverse $indices] }
            set previous ""
            foreach index $indices {
                set output [lindex $outputs $index]
                if {($output - 0.9) * $sign <= 0} { continue }
                set value [expr {$sign * [lindex $excesses $index]}]
                if {$value >= $level && $previous ne ""} {
                    lassign $previous last_output last_value
                    set found [expr {$last_output + ($output - $last_output) * ($level - $last_value) / ($value - $last_value)}]
                    break
                }
                set previous [list $output $value]
            }
            if {$found eq ""} {
                error "model: the op-amp's excess input never reaches [expr {$level * 1e3}] mV [string tolower $side] of SG"
            }
            dict set result KNEE_${side}_$name $found
        }
    }
    return $result
}

# One integrator of the swing stepped a clock at a time on the op-amp's DC curve: each step adds
# the same charge, so  k V + G need(V)  rises by it, k the feedback capacitor and G all the
# capacitance on the virtual ground. From the level start, count steps of charge (fF x V).
proc ::kulna::model::staircase {outputs needs k total charge start count} {
    set bottom [lindex $outputs 0]
    set top [lindex $outputs end]
    set levels [list $start]
    set level $start
    for {set step 0} {$step < $count} {incr step} {
        set target [expr {$k * $level + $total * [interpolate $outputs $needs $level] + $charge}]
        if {$k * $top + $total * [interpolate $outputs $needs $top] <= $target} {
            set level $top
        } elseif {$k * $bottom + $total * [interpolate $outputs $needs $bottom] >= $target} {
            set level $bottom
        } else {
            set low $bottom
            set high $top
            for {set round 0} {$round < 60} {incr round} {
                set middle [expr {($low + $high) / 2.0}]
                if {$k * $middle + $total * [interpolate $outputs $needs $middle] < $target} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set level [expr {($low + $high) / 2.0}]
        }
        lappend levels $level
    }
    return $levels
}

# Each op-amp's usable range closed loop from its DC curve and the measured capacitors, as
# {A1_LOW .. A1_HIGH .. A2_LOW .. A2_HIGH ..}: each integrator's staircase up and down, read by
# range_of as the swing's transient once was.
proc ::kulna::model::swing_limits {outputs needs capacitors} {
    variable staircase
    set result {}
    dict for {integrator steps} $staircase {
        set k [dict get $capacitors [dict get $steps feedback]]
        set input [dict get $capacitors [dict get $steps input]]
        set total [expr {$k + $input + [dict get $capacitors [dict get $steps parasitic]]}]
        set charge [expr {$input * [dict get $steps volts]}]
        set up [staircase $outputs $needs $k $total $charge [dict get $steps start] [dict get $steps up]]
        set down [staircase $outputs $needs $k $total -$charge [lindex $up end] [dict get $steps down]]
        lassign [range_of $up $down] low high
        dict set result A${integrator}_LOW $low
        dict set result A${integrator}_HIGH $high
    }
    return $result
}

# RECOVERY

# Clocks a window's reads take to come and stay within the tolerance of the level the window ends
# at: the index of the last read outside it, plus one, or 0 if none is. The last two reads must
# lie within a tenth of the tolerance of each other, or the window has not settled.
proc ::kulna::model::settle_clocks {reads tolerance} {
    if {[llength $reads] < 3} {
        error "model: a window of [llength $reads] reads"
    }
    set final [lindex $reads end]
    if {abs($final - [lindex $reads end-1]) > 0.1 * $tolerance} {
        error "model: the window still moved by [format %.3g [expr {abs($final - [lindex $reads end-1])}]] V at its end"
    }
    set clocks 0
    for {set index 0} {$index < [llength $reads]} {incr index} {
        if {abs([lindex $reads $index] - $final) >= $tolerance} {
            set clocks [expr {$index + 1}]
        }
    }
    return $clocks
}

# The overload figures of one table (the deck's or the model's): for each window of variable
# windows, the reads of VOUT 2 ns before each rising edge from the one after VIN's change (the
# clock given) to the last before the next change, and the clocks each tolerance takes. Returns
# {WINDOW_TOLERANCE clocks ...}, with the penalties overload_up_.. less step_down_.. (the
# overload up returns downward) and overload_down_.. less step_up_.. as penalty_DIRECTION_TOLERANCE.
proc ::kulna::model::recoveries {path} {
    variable windows
    variable window
    variable tolerances
    variable period
    set table [read_table $path]
    set times [::kulna::measure::column $table time]
    set values [::kulna::measure::column $table v(vout)]
    set result [dict create]
    foreach {name clock} $windows {
        set reads [sample $times $values [instants [expr {248e-9 + ($clock + 1) * $period}] $period $window]]
        foreach {label tolerance} $tolerances {
            dict set result ${name}_$label [settle_clocks $reads $tolerance]
        }
    }
    foreach {label tolerance} $tolerances {
        dict set result penalty_up_$label [expr {[dict get $result overload_up_$label] - [dict get $result step_down_$label]}]
        dict set result penalty_down_$label [expr {[dict get $result overload_down_$label] - [dict get $result step_up_$label]}]
    }
    return $result
}

# The largest difference in V between two tables' VOUT (the model's and the transistors'), read
# 2 ns before the rising edges of the clocks in each span {first last ...}.
proc ::kulna::model::follow {model transistor spans} {
    variable period
    set worst 0.0
    foreach path [list $model $transistor] {
        set table [read_table $path]
        lappend columns [list [::kulna::measure::column $table time] [::kulna::measure::column $table v(vout)]]
    }
    foreach {first last} $spans {
        set at [instants [expr {248e-9 + $first * $period}] $period [expr {$last - $first + 1}]]
        set reads {}
        foreach column $columns {
            lappend reads [sample {*}$column $at]
        }
        foreach a [lindex $reads 0] b [lindex $reads 1] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# Clocks VOUT takes after VIN's last clock at VDD to come and stay within the allowed distance of
# SG, read 2 ns before each rising edge; the table may be the deck's or the model's.
proc ::kulna::model::recovery {path last} {
    variable overload
    variable period
    variable recovered
    set table [read_table $path]
    set reads [sample [::kulna::measure::column $table time] [::kulna::measure::column $table v(vout)] \
        [instants [expr {248e-9 + ($last + 1) * $period}] $period [dict get $overload coarse_reads]]]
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
        error "model: VOUT had not recovered [dict get $overload coarse_reads] clocks after the overload"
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

# The model's parameters at one corner, by the names of its module, and each op-amp's usable
# range closed loop (A1_LOW .. A2_HIGH), which the model no longer takes but the bench prints.
# The compression and the ranges come from the swing deck's DC curve, the rails from ota_swing.
proc ::kulna::model::parameters {root folder header netlist} {
    lassign [gains $root $folder $header $netlist] a1 a2
    set r1 [residual $root $folder $header $netlist 1]
    set r2 [residual $root $folder $header $netlist 2]
    set capacitors [capacitors $root $folder $header $netlist]
    lassign [limits $root $folder $header $netlist] rail_low rail_high
    lassign [curve [swing $root $folder $header $netlist]] outputs needs
    set result [dict create A1_GAIN $a1 A2_GAIN $a2 A1_RESIDUAL $r1 A2_RESIDUAL $r2 \
        OUT_LOW $rail_low OUT_HIGH $rail_high]
    set result [dict merge $result [knees $outputs $needs]]
    dict for {name value} $capacitors {
        dict set result [string toupper $name] $value
    }
    list $result [swing_limits $outputs $needs $result]
}

# VIN's level in the overload deck's coarse case, the corner's VDD as the deck drove it, read at
# the end of P2 of clock 13, in the middle of its 20 clocks.
proc ::kulna::model::vin_high {path} {
    variable period
    set table [read_table $path]
    lindex [sample [::kulna::measure::column $table time] [::kulna::measure::column $table v(vin_source)] \
        [list [expr {248e-9 + 13 * $period}]]] 0
}

proc ::kulna::model::run {root folder header netlist} {
    # The bench decks call $ROOT/tools/ngspice_cpu.sh, as under signoff.
    set ::env(ROOT) $root
    spiceinit $folder
    lassign [parameters $root $folder $header $netlist] parameters ranges
    set stream [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $stream [format "%s %.10g" $name $value]
    }
    close $stream
    set model [corner50_gain [icarus $root $folder $parameters]]
    simulate $folder corner50 [deck [file join $root benches corner50.sp] $header $netlist]
    set transistor [corner50_gain [file join $folder corner50.txt]]

    # the overloads on the transistors and on the model
    variable overload
    set transistor_table [overload_run $root $folder $header $netlist]
    set model_table [icarus $root $folder $parameters 0 0 model_overload overload_tb \
        [dict create VIN_HIGH [vin_high $transistor_table]]]
    set transistor_recovery [recovery $transistor_table [dict get $overload coarse]]
    set model_recovery [recovery $model_table [dict get $overload coarse]]
    set transistor_overload [recoveries $transistor_table]
    set model_overload [recoveries $model_table]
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
    puts [format "out_low = %.6g" [dict get $parameters OUT_LOW]]
    puts [format "out_high = %.6g" [dict get $parameters OUT_HIGH]]
    foreach name {A1_LOW A1_HIGH A2_LOW A2_HIGH} {
        puts [format "%s = %.6g" [string tolower $name] [dict get $ranges $name]]
    }
    foreach name {KNEE_LOW_1MV KNEE_LOW_5MV KNEE_HIGH_1MV KNEE_HIGH_5MV} {
        puts [format "%s = %.6g" [string tolower $name] [dict get $parameters $name]]
    }
    puts "overload_recovery_clocks = $transistor_recovery"
    puts "model_overload_recovery_clocks = $model_recovery"
    puts "overload_recovery_difference_clocks = [expr {$model_recovery - $transistor_recovery}]"
    # After each overload and each in-range step: clocks to within 1 mV and 0.2 mV, on the
    # transistors and on the model; each overload's penalty over the step of the same size and
    # direction, and the model's penalty less the transistors'.
    variable tolerances
    set worst 0
    foreach direction {up down} step {down up} {
        foreach {label tolerance} $tolerances {
            set t_overload [dict get $transistor_overload overload_${direction}_$label]
            set t_step [dict get $transistor_overload step_${step}_$label]
            set m_overload [dict get $model_overload overload_${direction}_$label]
            set m_step [dict get $model_overload step_${step}_$label]
            set t_penalty [expr {$t_overload - $t_step}]
            set m_penalty [expr {$m_overload - $m_step}]
            set difference [expr {$m_penalty - $t_penalty}]
            set worst [expr {max($worst, abs($difference))}]
            puts "overload_${direction}_${label}_clocks = $t_overload"
            puts "step_${step}_${label}_clocks = $t_step"
            puts "overload_penalty_${direction}_${label}_clocks = $t_penalty"
            puts "model_overload_${direction}_${label}_clocks = $m_overload"
            puts "model_step_${step}_${label}_clocks = $m_step"
            puts "model_overload_penalty_${direction}_${label}_clocks = $m_penalty"
            puts "overload_penalty_${direction}_${label}_difference_clocks = $difference"
        }
    }
    puts "overload_penalty_worst_difference_clocks = $worst"
    variable spans
    foreach {name span} $spans {
        puts [format "model_follow_%s_mv = %.4g" $name [expr {1e3 * [follow $model_table $transistor_table $span]}]]
    }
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
