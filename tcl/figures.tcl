# Prints a bench's figures as "name = number" from the table that its deck wrote.
# Usage: tclsh tcl/figures.tcl BENCH ?-option value ...?, in the run folder $SIGNOFF_DIR
# (or the folder given by -dir). Every sampling instant is an option, so the deck and the
# configuration that runs it say them once.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::kulna::measure::*

proc option {options name} {
    if {![dict exists $options -$name]} {
        error "figures: option -$name is missing"
    }
    return [dict get $options -$name]
}

proc table {options name {reader read_table}} {
    set folder [expr {[dict exists $options -dir] ? [dict get $options -dir] : $::env(SIGNOFF_DIR)}]
    return [$reader [file join $folder $name]]
}

proc say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Samples of a column once a clock, from clock -skip on, -count of them.
proc clocked {options table name {offset 0.0}} {
    set first [expr {[option $options first] + $offset + [option $options skip] * [option $options period]}]
    set at [instants $first [option $options period] [option $options count]]
    return [sample [column $table time] [column $table $name] $at]
}

# The source's and VOUT's samples of a filter bench's table.
proc records {options name} {
    set table [table $options $name]
    list [clocked $options $table v(vin_source)] [clocked $options $table v(vout)]
}

# BENCHES

proc tone {options} {
    lassign [records $options tone.txt] input output
    set bin [option $options bin]
    say gain_db [gain_db $input $output $bin]
    say thd_db [thd $output $bin]
    say vout_min [tcl::mathfunc::min {*}$output]
    say vout_max [tcl::mathfunc::max {*}$output]
}

proc function {options} {
    lassign [records $options function.txt] input output
    set low [option $options low]
    set high [option $options high]
    say gain_low_db [gain_db $input $output $low]
    say gain_high_db [gain_db $input $output $high]
    say selectivity_db [selectivity_db $input $output $low $high]
}

# A blocker near the clock, fclk - fold, read where it folds: VOUT and the source sampled once a
# clock as the ADC samples VOUT, each on the bin of the fold frequency over the record. The
# source's own samples alias to the same bin with the source's amplitude, so their ratio is the
# blocker's gain into the channel. The fold comes from the row's or run's setting (SIGNOFF_FOLD)
# where there is one, else from -fold.
proc alias {options} {
    lassign [records $options alias.txt] input output
    set fold [expr {[info exists ::env(SIGNOFF_FOLD)] ? $::env(SIGNOFF_FOLD) : [option $options fold]}]
    set cycles [expr {$fold * [option $options count] * [option $options period]}]
    set bin [expr {int(round($cycles))}]
    if {$bin < 1 || abs($cycles - $bin) > 1e-6} {
        error "figures: a fold of $fold Hz makes $cycles cycles over the record, not a whole number"
    }
    say fold_khz [expr {$fold / 1e3}]
    say gain_db [gain_db $input $output $bin]
}

# With -hold, the droop of each held output as well: V1 through P2 and VOUT through P1, from
# -hold after the phase starts to 2 ns before it ends, in uV. The slope is the droop per volt of
# the held output from signal ground, least squares, in ppm.
proc corner50 {options} {
    lassign [records $options corner50.txt] input output
    say gain_db [gain_db $input $output [option $options bin]]
    if {![dict exists $options -hold]} {
        return
    }
    set table [table $options corner50.txt]
    set half [expr {[option $options period] / 2.0}]
    set start [expr {[option $options hold] + 2e-9}]
    foreach {name column ends} [list v1 v(xdut.v1) 0.0 v2 v(vout) $half] {
        set late [clocked $options $table $column $ends]
        set early [clocked $options $table $column [expr {$ends - $half + $start}]]
        set droops [lmap last $late first $early {expr {$last - $first}}]
        lassign [droop_fit $early $droops] mean worst slope
        say droop_${name}_mean_uv [expr {1e6 * $mean}]
        say droop_${name}_worst_uv [expr {1e6 * $worst}]
        say droop_${name}_slope_ppm [expr {1e6 * $slope}]
    }
}

# Mean, worst by size and least-squares slope against the held level (measure::slope).
proc droop_fit {levels droops} {
    set count [llength $droops]
    set mean [expr {[tcl::mathop::+ {*}$droops] / double($count)}]
    set worst 0.0
    foreach droop $droops {
        if {abs($droop) > abs($worst)} {
            set worst $droop
        }
    }
    # an error where the held output does not move: the droop then has no slope
    list $mean $worst [slope $levels $droops]
}

# The tester counts its clocks from BUSY's rise, so the reads hold only if BUSY rose on the clock
# edge -busy, within a tenth of a clock.
proc busy_check {options table} {
    set expected [option $options busy]
    set rise [first_rise [column $table time] [column $table v(busy)]]
    say busy_rise_us [expr {1e6 * $rise}]
    if {abs($rise - $expected) > 0.1 * [option $options period]} {
        error "BUSY rose at [format %.4g $rise] s, not with the clock edge at $expected s"
    }
}

# One window a mode: integrator 1 read at the end of P2, integrator 2 at the end of P1,
# each on TOUT. -ratio1 and -ratio2 are the capacitor ratios C1/CA and C2/CB, -volts the
# input step from signal ground.
proc step {options} {
    set table [table $options step.txt]
    if {[dict exists $options -busy]} {
        busy_check $options $table
    }
    set volts [option $options volts]
    set count [option $options clocks]
    foreach integrator {1 2} {
        set samples [clocked $options $table v(tout) [option $options offset$integrator]]
        set plus [option $options plus]
        set measured [step_per_clock $samples $plus [expr {$plus + $count}] $count]
        set ideal [expr {[option $options ratio$integrator] * $volts}]
        say int${integrator}_step_mv [expr {1e3 * $measured}]
        say int${integrator}_common_mv [expr {1e3 * [step_common $samples $plus [expr {$plus + $count}] $count]}]
        say int${integrator}_error_pct [expr {100.0 * ($measured / $ideal - 1.0)}]
        say int${integrator}_low [tcl::mathfunc::min {*}$samples]
        say int${integrator}_high [tcl::mathfunc::max {*}$samples]
    }
}

# The tester's third window: TOUT and the generator read once a clock from -first (the tester's
# clock 0) on, -count1 from clock -skip1 with the tone on bin -bin1, and -count2 from clock -skip2
# with the tone on bin -bin2; each gain over whole periods of its tone.
proc closed_loop {options} {
    set table [table $options closed_loop.txt]
    if {[dict exists $options -busy]} {
        busy_check $options $table
    }
    set period [option $options period]
    foreach tone {1 2} {
        set first [expr {[option $options first] + [option $options skip$tone] * $period}]
        set at [instants $first $period [option $options count$tone]]
        set input [sample [column $table time] [column $table v(vin_source)] $at]
        set output [sample [column $table time] [column $table v(tout)] $at]
        say gain${tone}_db [gain_db $input $output [option $options bin$tone]]
    }
}

proc startup {options} {
    set table [table $options startup.txt]
    set output [clocked $options $table v(vout)]
    set first [expr {[option $options first] + [option $options skip] * [option $options period]}]
    set at [instants $first [option $options period] [option $options count]]
    set settled [settle_time $at $output [option $options target] [option $options tolerance] [option $options ramp]]
    say settle_us [expr {1e6 * $settled}]
}

# Average supply current over whole clocks, in mA; the source's current is negative when it delivers.
proc supply {options} {
    set table [table $options supply.txt]
    set start [option $options start]
    set stop [expr {$start + [option $options clocks] * [option $options period]}]
    say idd_ma [expr {-1e3 * [average [column $table time] [column $table i(vdd)] $start $stop]}]
}

# Phase margin of each op-amp in each held state; the worst over the states is the figure.
# -states names the deck's table of states in order (the tables are numbered by it); -read1 and
# -read2 name the states read for each op-amp, every state if left out. With -near, -subset1 and
# -subset2, the count of states within -near degrees of the worst that the subset leaves out is
# printed as well.
proc loop {options} {
    set states [option $options states]
    foreach amp {1 2} {
        set read [expr {[dict exists $options -read$amp] ? [dict get $options -read$amp] : $states}]
        if {[llength $read] == 0} {
            error "figures: no state to read for A$amp"
        }
        set margins [dict create]
        foreach name $read {
            set state [lsearch -exact $states $name]
            if {$state < 0} {
                error "figures: state $name is not in -states"
            }
            set voltage [table $options loop_${state}_${amp}_v.txt read_complex]
            set current [table $options loop_${state}_${amp}_i.txt read_complex]
            set gains [loop_gain [dict get $voltage v(a${amp}out)] [dict get $voltage v(load${amp})] \
                [dict get $voltage i(vprobe${amp})] [dict get $current i(vprobe${amp})]]
            lassign [phase_margin [dict get $voltage frequency] $gains] margin crossover
            say pm${amp}_${name}_deg $margin
            say fc${amp}_${name}_mhz [expr {1e-6 * $crossover}]
            dict set margins $name $margin
        }
        set worst [tcl::mathfunc::min {*}[dict values $margins]]
        say pm${amp}_deg $worst
        if {[dict exists $options -near]} {
            set subset [option $options subset$amp]
            set missed 0
            dict for {name margin} $margins {
                if {$margin - $worst <= [dict get $options -near] && $name ni $subset} {
                    incr missed
                }
            }
            say uncovered${amp} $missed
        }
    }
}

# Settling of one integrator over its output range in a test mode: its output read once a
# clock in its hold phase, in the run at the bench clock and in the reference run at a clock
# -scale times slower, from clock -skip on, -count of them.
proc settle {options} {
    set integrator [option $options integrator]
    set node [expr {$integrator == 1 ? "v(xdut.v1)" : "v(vout)"}]
    set scale [option $options scale]
    set fast [table $options settle_int${integrator}_fast.txt]
    set slow [table $options settle_int${integrator}_slow.txt]
    set first [expr {[option $options first] + [option $options skip] * [option $options period]}]
    set at [instants $first [option $options period] [option $options count]]
    set fast_samples [sample [column $fast time] [column $fast $node] $at]
    set slow_samples [sample [column $slow time] [column $slow $node] [lmap instant $at {expr {$instant * $scale}}]]
    set found [residuals $fast_samples $slow_samples]
    set worst 0.0
    foreach value $found {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    say residual_pct [expr {100.0 * [tcl::mathfunc::double [::tcl::mathop::+ {*}$found]] / [llength $found]}]
    say residual_worst_pct [expr {100.0 * $worst}]
    say out_low [tcl::mathfunc::min {*}$fast_samples]
    say out_high [tcl::mathfunc::max {*}$fast_samples]
}

set bench [lindex $argv 0]
set options [lrange $argv 1 end]
if {$bench ni {tone function corner50 alias step closed_loop startup supply loop settle} || [llength $options] % 2} {
    puts stderr "usage: tclsh tcl/figures.tcl tone|function|corner50|alias|step|closed_loop|startup|supply|loop|settle ?-option value ...?"
    exit 2
}

# A row that sets the deck's clock period must find the same period in the reading.
if {[info exists env(SIGNOFF_PERIOD)] && [dict exists $options -period]
        && abs($env(SIGNOFF_PERIOD) / [dict get $options -period] - 1.0) > 1e-6} {
    puts stderr "Error: the deck ran at a period of $env(SIGNOFF_PERIOD) s, the reading takes [dict get $options -period] s"
    exit 1
}
if {[catch {$bench $options} message]} {
    puts stderr "Error: $message"
    exit 1
}
