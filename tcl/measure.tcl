package require Tcl 8.6

namespace eval ::kulna::measure {
    namespace export read_table column instants sample tone thd gain_db selectivity_db step_common \
        step_per_clock average slope settle_time first_rise read_rows read_complex loop_gain phase_margin residuals
}

# TABLES

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set:
# a header line of names, then one row of numbers a time point. Lines starting with # are
# passed over. Returns {names rows}; names may repeat (a complex vector has two columns).
proc ::kulna::measure::read_rows {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: $path has no header of names"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "measure: $path row $row has [llength $words] fields, not $width"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $path row $row holds '$word', which is not a number"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    return [list $names $rows]
}

# The same table as a dict of name -> list of values, for names that do not repeat.
proc ::kulna::measure::read_table {path} {
    lassign [read_rows $path] names rows
    return [table_of $path $names $rows]
}

# A dict of name -> list of values from column names and rows read from path.
proc ::kulna::measure::table_of {path names rows} {
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "measure: $path repeats a column name"
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $table
}

proc ::kulna::measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "measure: the table has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $key]
}

# SAMPLING

# Instants once a clock: first, first + period, ... count of them.
proc ::kulna::measure::instants {first period count} {
    if {$period <= 0 || $count < 1} {
        error "measure: instants needs a positive period and count"
    }
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        lappend found [expr {$first + $index * $period}]
    }
    return $found
}

# Linear interpolation of a waveform at ascending instants, all inside the run.
proc ::kulna::measure::sample {times values at} {
    set size [llength $times]
    if {$size != [llength $values] || $size < 2} {
        error "measure: sample needs equal time and value lists of two or more points"
    }
    set found {}
    set index 0
    set last [expr {$size - 1}]
    foreach instant $at {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "measure: instant $instant lies outside the run ([lindex $times 0] to [lindex $times end])"
        }
        while {$index < $last - 1 && [lindex $times $index+1] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 == $t0} {
            lappend found $v1
        } else {
            lappend found [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $found
}

# SPECTRA

# Complex amplitude {re im} of bin k of a record of N samples, scaled so that
# a sine of amplitude A on bin k gives magnitude A.
proc ::kulna::measure::bin {samples k} {
    set count [llength $samples]
    if {$count < 4} {
        error "measure: a spectrum needs at least four samples"
    }
    if {$k < 1 || 2 * $k >= $count} {
        error "measure: bin $k is not between 1 and [expr {$count / 2 - 1}]"
    }
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set index 0
    foreach value $samples {
        set angle [expr {2.0 * $pi * $k * $index / $count}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr index
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

# Magnitude of bin k. Below a billionth of the record's largest value it is taken as no tone.
proc ::kulna::measure::tone {samples k} {
    lassign [bin $samples $k] re im
    set largest [tcl::mathfunc::max {*}[lmap value $samples {expr {abs($value)}}]]
    set magnitude [expr {hypot($re, $im)}]
    return [expr {$magnitude > 1e-9 * $largest ? $magnitude : 0.0}]
}

# Gain in dB of the tone on bin k, output against input, over one coherent record.
proc ::kulna::measure::gain_db {input output k} {
    if {[llength $input] != [llength $output]} {
        error "measure: input and output records differ in length"
    }
    set in [tone $input $k]
    set out [tone $output $k]
    if {$in <= 0.0 || $out <= 0.0} {
        error "measure: no tone on bin $k"
    }
    return [expr {20.0 * log10($out / $in)}]
}

# THD in dB: every harmonic of bin k below half the sample rate, against the fundamental.
proc ::kulna::measure::thd {samples k} {
    set count [llength $samples]
    set fundamental [tone $samples $k]
    if {$fundamental <= 0.0} {
        error "measure: no fundamental on bin $k"
    }
    set power 0.0
    for {set order 2} {2 * $order * $k < $count} {incr order} {
        set power [expr {$power + [tone $samples [expr {$order * $k}]] ** 2}]
    }
    if {$power <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Selectivity: gain on the low bin less gain on the high bin.
proc ::kulna::measure::selectivity_db {input output low high} {
    if {$low >= $high} {
        error "measure: selectivity needs the low bin below the high bin"
    }
    return [expr {[gain_db $input $output $low] - [gain_db $input $output $high]}]
}

# TEST-MODE STEP

# Step per clock from one window of samples read once a clock: D+ is the mean step over
# clocks plus_first .. plus_first + count, D- the same from minus_first; (D+ - D-)/2
# cancels offset and charge injection.
# Mean step a clock of each half of a test window: {plus minus}.
proc ::kulna::measure::half_steps {samples plus_first minus_first count} {
    if {$count < 1} {
        error "measure: a step needs at least one clock"
    }
    foreach first [list $plus_first $minus_first] {
        if {$first < 0 || $first + $count >= [llength $samples]} {
            error "measure: clocks $first to [expr {$first + $count}] lie outside the [llength $samples] samples"
        }
    }
    set plus [expr {([lindex $samples $plus_first+$count] - [lindex $samples $plus_first]) / double($count)}]
    set minus [expr {([lindex $samples $minus_first+$count] - [lindex $samples $minus_first]) / double($count)}]
    return [list $plus $minus]
}

proc ::kulna::measure::step_per_clock {samples plus_first minus_first count} {
    lassign [half_steps $samples $plus_first $minus_first $count] plus minus
    return [expr {($plus - $minus) / 2.0}]
}

# The part of a clock's step that both halves share, which the step cancels: charge
# injection and offset.
proc ::kulna::measure::step_common {samples plus_first minus_first count} {
    lassign [half_steps $samples $plus_first $minus_first $count] plus minus
    return [expr {($plus + $minus) / 2.0}]
}

# AVERAGES AND SETTLING

# Time average of a waveform from start to stop, trapezoids over its own time points.
proc ::kulna::measure::average {times values start stop} {
    if {$stop <= $start} {
        error "measure: average needs stop after start"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: the window $start to $stop lies outside the run"
    }
    lassign [sample $times $values [list $start]] previous
    set before $start
    set area 0.0
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $before)}]
        set before $time
        set previous $value
    }
    lassign [sample $times $values [list $stop]] last
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $before)}]
    return [expr {$area / ($stop - $start)}]
}

# Least-squares slope of values against their abscissae.
proc ::kulna::measure::slope {abscissae values} {
    set count [llength $abscissae]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: slope needs two or more abscissae and as many values"
    }
    set centre [expr {[tcl::mathop::+ {*}$abscissae] / double($count)}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach x $abscissae value $values {
        set spread [expr {$spread + ($x - $centre) ** 2}]
        set product [expr {$product + ($x - $centre) * ($value - $mean)}]
    }
    if {$spread <= 0.0} {
        error "measure: the abscissa does not move, so there is no slope"
    }
    return [expr {$product / $spread}]
}

# The instant from which every sample stays within tolerance of target, less start: the last
# sample outside the band and the next, inside it, interpolated linearly to where they cross the
# band's edge on the outside sample's side (not the next sample's instant, which would quantise
# the figure to the sampling). Zero where every sample lies inside. An error if the last sample is
# still outside.
proc ::kulna::measure::settle_time {at samples target tolerance start} {
    if {[llength $at] != [llength $samples] || [llength $at] == 0} {
        error "measure: settle_time needs equal, non-empty lists"
    }
    if {abs([lindex $samples end] - $target) > $tolerance} {
        error "measure: the last sample, [lindex $samples end], is not within $tolerance of $target"
    }
    set settled [lindex $at 0]
    foreach instant $at value $samples next [lrange $at 1 end] after [lrange $samples 1 end] {
        if {abs($value - $target) > $tolerance} {
            set edge [expr {$target + ($value > $target ? $tolerance : -$tolerance)}]
            set settled [expr {$instant + ($next - $instant) * ($value - $edge) / ($value - $after)}]
        }
    }
    return [expr {max(0.0, $settled - $start)}]
}

# First upward crossing of the level half way between a signal's lowest and highest values,
# interpolated between time points.
proc ::kulna::measure::first_rise {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: first_rise needs equal lists of two points or more"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low <= 0.0} {
        error "measure: first_rise found a flat signal"
    }
    set level [expr {0.5 * ($low + $high)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] before [lrange $times 0 end-1] last [lrange $values 0 end-1] {
        if {$last < $level && $value >= $level} {
            return [expr {$before + ($time - $before) * ($level - $last) / ($value - $last)}]
        }
    }
    error "measure: first_rise found no rise"
}

# Unsettled share of each clock's step: a run's steps against those of a reference run at a
# slower clock, both read once a clock at the same point of the clock. Each step is
# fast / reference - 1, negative where the transfer fell short.
proc ::kulna::measure::residuals {fast reference} {
    if {[llength $fast] != [llength $reference] || [llength $fast] < 2} {
        error "measure: residuals needs two equal records of two or more samples"
    }
    set found {}
    foreach previous [lrange $fast 0 end-1] next [lrange $fast 1 end] \
            reference_previous [lrange $reference 0 end-1] reference_next [lrange $reference 1 end] {
        set step [expr {$reference_next - $reference_previous}]
        if {abs($step) < 1e-6} {
            error "measure: the reference makes no step from $reference_previous"
        }
        lappend found [expr {($next - $previous) / $step - 1.0}]
    }
    return $found
}

# LOOP GAIN

# Reads a table of an AC run written by wrdata with wr_singlescale and wr_vecnames: the
# frequency, then a real and an imaginary column for each vector, both under its name.
# Returns a dict of name -> list of {re im}, and frequency -> list of hertz.
proc ::kulna::measure::read_complex {path} {
    lassign [read_rows $path] names rows
    if {[lindex $names 0] ne "frequency" || [llength $names] % 2 == 0} {
        error "measure: $path is not an AC table of complex vectors"
    }
    set found [dict create frequency [lmap row $rows {lindex $row 0}]]
    for {set index 1} {$index < [llength $names]} {incr index 2} {
        set name [lindex $names $index]
        if {[lindex $names $index+1] ne $name} {
            error "measure: $path has $name without its imaginary column"
        }
        dict set found $name [lmap row $rows {list [lindex $row $index] [lindex $row $index+1]}]
    }
    return $found
}

proc ::kulna::measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::kulna::measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0.0} {
        error "measure: division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Loop gain by double injection at one break point (Middlebrook, in Tian's form):
# a voltage run gives Tv = -v(driver)/v(load) and a current run, with current injected
# into the load side, gives Ti = -i/(i + 1) for the probe current i from driver to load;
# then T = (Tv Ti - 1)/(Tv + Ti + 2). Returns a list of {re im} a frequency.
proc ::kulna::measure::loop_gain {driver load current injected} {
    set found {}
    foreach va $driver vb $load ia $current ib $injected {
        set tv [complex_divide [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
        set ti [complex_divide [list [expr {-[lindex $ib 0]}] [expr {-[lindex $ib 1]}]] \
            [list [expr {[lindex $ib 0] + 1.0}] [lindex $ib 1]]]
        lassign [complex_multiply $tv $ti] pr pi
        set numerator [list [expr {$pr - 1.0}] $pi]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend found [complex_divide $numerator $denominator]
    }
    if {[llength $found] != [llength $current] || [llength $found] != [llength $load]} {
        error "measure: the two runs differ in length"
    }
    return $found
}

# Phase margin in degrees: at every downward crossing of unity loop gain, 180 degrees plus
# the phase unwrapped from the lowest frequency, where the loop gain must be positive and
# above 1. Returns {margin crossover_hz} of the worst crossing.
proc ::kulna::measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "measure: phase_margin needs equal lists of two or more points"
    }
    set pi [expr {acos(-1.0)}]
    lassign [lindex $gains 0] re im
    if {hypot($re, $im) <= 1.0 || $re <= 0.0} {
        error "measure: the loop gain at the lowest frequency is not positive and above 1"
    }
    set phases {}
    set previous 0.0
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
        while {$previous - $phase > 180.0} {set phase [expr {$phase + 360.0}]}
        lappend phases $phase
        set previous $phase
    }
    set worst {}
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set before [expr {log10([tcl::mathfunc::hypot {*}[lindex $gains $index-1]])}]
        set after [expr {log10([tcl::mathfunc::hypot {*}[lindex $gains $index]])}]
        if {$before >= 0.0 && $after < 0.0} {
            set share [expr {$before / ($before - $after)}]
            set f0 [expr {log10([lindex $frequencies $index-1])}]
            set f1 [expr {log10([lindex $frequencies $index])}]
            set crossover [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
            set phase [expr {[lindex $phases $index-1] + $share * ([lindex $phases $index] - [lindex $phases $index-1])}]
            set margin [expr {180.0 + $phase}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $crossover]
            }
        }
    }
    if {$worst eq ""} {
        error "measure: the loop gain never falls through 1"
    }
    return $worst
}
