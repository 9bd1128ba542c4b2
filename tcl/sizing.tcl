package require Tcl 8.6

namespace eval ::kulna::sizing {
    namespace export unit_capacitance unit_side targets coefficients poles corner_and_q gain_db \
        evaluate search best table

    variable defaults {
        fs 2e6
        f0 50e3
        q 0.7071067811865476
        a0_db 66.0
        cp_ff 60.0
        budget 120
        sampling_min_ff 800.0
        unit_max_ff 250.0
        swing_ratio 0.111
        swing_tolerance 0.25
        side_grid 0.01
        count_max 40
        keep 10
    }

    # cap_mim_m3_1 at tt, fitted to an AC run of single cells (200.0 fF at 9.85 um, 53.0 fF at 5 um)
    variable area_ff 2.0          ;# per um2
    variable perimeter_ff 0.19    ;# per um
    variable edge_um -0.038       ;# drawn to effective side
}

# OPTIONS

# Merges -name value pairs over the defaults. An unknown name, a missing value or a value
# that is not a number raises an error.
proc ::kulna::sizing::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 0} {
        error "sizing: options come in -name value pairs, got '$arguments'"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            error "sizing: unknown option '$name'"
        }
        if {![string is double -strict $value]} {
            error "sizing: option $name needs a number, got '$value'"
        }
        dict set result $key $value
    }
    return $result
}

proc ::kulna::sizing::require_counts {counts} {
    if {[llength $counts] % 2 != 0} {
        error "sizing: counts must be a dict of c1 c2 c3 c4 ca cb, got '$counts'"
    }
    foreach name {c1 c2 c3 c4 ca cb} {
        if {![dict exists $counts $name]} {
            error "sizing: counts have no $name"
        }
        set value [dict get $counts $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: count $name must be a positive number, got '$value'"
        }
    }
}

# UNIT CAPACITOR

proc ::kulna::sizing::unit_capacitance {side} {
    variable area_ff
    variable perimeter_ff
    variable edge_um
    if {![string is double -strict $side] || $side <= 0} {
        error "sizing: side must be a positive number of um, got '$side'"
    }
    set effective [expr {$side + $edge_um}]
    expr {$area_ff * $effective * $effective + 4.0 * $perimeter_ff * $effective}
}

# Smallest square side on the grid whose unit reaches the given capacitance.
proc ::kulna::sizing::unit_side {capacitance {grid 0.01}} {
    variable area_ff
    variable perimeter_ff
    variable edge_um
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "sizing: capacitance must be a positive number of fF, got '$capacitance'"
    }
    set b [expr {4.0 * $perimeter_ff}]
    set effective [expr {(-$b + sqrt($b * $b + 4.0 * $area_ff * $capacitance)) / (2.0 * $area_ff)}]
    set side [expr {ceil(($effective - $edge_um) / $grid - 1e-9) * $grid}]
    expr {double(round($side / $grid)) * $grid}
}

# MATCHED-Z TARGETS

# Butterworth pair at s = -w0/(2Q) +- j w0 sqrt(1 - 1/(4Q^2)), mapped by z = exp(s/fs).
# With ideal op-amps the loop's poles are the roots of
#   z^2 - (1 + CA/(CA+C4) - C2 C3/((CA+C4) CB)) z + CA/(CA+C4)
# so the targets follow from r^2 and 2 r cos(theta).
proc ::kulna::sizing::targets {f0 q fs} {
    set pi [expr {acos(-1.0)}]
    set w0 [expr {2.0 * $pi * $f0 / $fs}]
    set sigma [expr {$w0 / (2.0 * $q)}]
    set omega [expr {$w0 * sqrt(1.0 - 1.0 / (4.0 * $q * $q))}]
    set radius [expr {exp(-$sigma)}]
    set p0 [expr {$radius * $radius}]
    set sum [expr {2.0 * $radius * cos($omega)}]
    set damping [expr {1.0 / $p0 - 1.0}]
    set loop [expr {(1.0 + $p0 - $sum) / $p0}]
    dict create c4_ca $damping c2c3_cacb $loop
}

# FINITE-GAIN CHARGE EQUATIONS

# Each virtual ground sits at -V/A0 from VB. Charge at VG1 at the end of P1 against the end of P2
# (C1, C3 and C4 come in from VB, CA and Cp stay on VG1):
#   V1[k] (CA + C4 + S1/A0) = V1[k-1] (CA + (CA + Cp)/A0) + C1 VIN[k-1] - C3 V2[k-1]
#   S1 = CA + C4 + C1 + C3 + Cp
# and at VG2 at the end of P2 (C2 comes in from VB):
#   V2[k] (CB + S2/A0) = V2[k-1] (CB + (CB + Cp)/A0) + C2 V1[k]
#   S2 = CB + C2 + Cp
# Counts are in units and Cp in fF, so Cp enters as Cp/unit.
proc ::kulna::sizing::coefficients {counts unit_ff a0_db cp_ff} {
    require_counts $counts
    dict with counts {}
    set a0 [expr {10.0 ** ($a0_db / 20.0)}]
    set cp [expr {double($cp_ff) / $unit_ff}]
    set s1 [expr {$ca + $c4 + $c1 + $c3 + $cp}]
    set s2 [expr {$cb + $c2 + $cp}]
    dict create \
        a1 [expr {$ca + $c4 + $s1 / $a0}] \
        b1 [expr {$ca + ($ca + $cp) / $a0}] \
        a2 [expr {$cb + $s2 / $a0}] \
        b2 [expr {$cb + ($cb + $cp) / $a0}] \
        c1 [expr {double($c1)}] c2 [expr {double($c2)}] c3 [expr {double($c3)}]
}

# H(z) = C1 C2 z^-1 / ((a1 - b1 z^-1)(a2 - b2 z^-1) + C2 C3 z^-1)
# Poles are the roots of z^2 + p1 z + p0.
proc ::kulna::sizing::poles {coefficients} {
    dict with coefficients {}
    dict create \
        p1 [expr {($c2 * $c3 - $a1 * $b2 - $a2 * $b1) / ($a1 * $a2)}] \
        p0 [expr {$b1 * $b2 / ($a1 * $a2)}]
}

# Inverse matched z: s = fs ln(z), then w0 = |s| and Q = w0 / (2 |Re s|).
proc ::kulna::sizing::corner_and_q {coefficients fs} {
    set pi [expr {acos(-1.0)}]
    set polynomial [poles $coefficients]
    dict with polynomial {}
    set discriminant [expr {$p1 * $p1 - 4.0 * $p0}]
    if {$discriminant >= 0.0 || $p0 <= 0.0} {
        error "sizing: the poles are real, the loop is not a resonant pair"
    }
    set radius [expr {sqrt($p0)}]
    set angle [expr {acos(-$p1 / (2.0 * $radius))}]
    set real [expr {log($radius)}]
    set w0 [expr {hypot($real, $angle)}]
    dict create f0 [expr {$w0 * $fs / (2.0 * $pi)}] q [expr {$w0 / (-2.0 * $real)}]
}

proc ::kulna::sizing::gain_db {coefficients frequency fs} {
    set pi [expr {acos(-1.0)}]
    dict with coefficients {}
    set phase [expr {2.0 * $pi * $frequency / $fs}]
    set x [expr {cos($phase)}]
    set y [expr {-sin($phase)}]
    # denominator (a1 - b1 z^-1)(a2 - b2 z^-1) + C2 C3 z^-1 with z^-1 = x + jy
    set first_re [expr {$a1 - $b1 * $x}]
    set first_im [expr {-$b1 * $y}]
    set second_re [expr {$a2 - $b2 * $x}]
    set second_im [expr {-$b2 * $y}]
    set re [expr {$first_re * $second_re - $first_im * $second_im + $c2 * $c3 * $x}]
    set im [expr {$first_re * $second_im + $first_im * $second_re + $c2 * $c3 * $y}]
    expr {20.0 * log10($c1 * $c2 / hypot($re, $im))}
}

# CANDIDATES

proc ::kulna::sizing::evaluate {counts args} {
    require_counts $counts
    set settings [options $args]
    dict with settings {}
    set sampling [expr {min([dict get $counts c1], [dict get $counts c2], [dict get $counts c3], [dict get $counts c4])}]
    set side [unit_side [expr {$sampling_min_ff / $sampling}] $side_grid]
    set unit [unit_capacitance $side]
    set coefficients [coefficients $counts $unit $a0_db $cp_ff]
    set pair [corner_and_q $coefficients $fs]
    set f0_error [expr {100.0 * ([dict get $pair f0] / $f0 - 1.0)}]
    set q_error [expr {100.0 * ([dict get $pair q] / $q - 1.0)}]
    set total 0
    foreach name {c1 c2 c3 c4 ca cb} {
        set total [expr {$total + [dict get $counts $name]}]
    }
    dict create counts $counts side_um $side unit_ff $unit total $total \
        capacitance_ff [expr {$total * $unit}] \
        f0_hz [dict get $pair f0] q [dict get $pair q] \
        f0_error_pct $f0_error q_error_pct $q_error \
        error_pct [expr {hypot($f0_error, $q_error)}] \
        swing [expr {double([dict get $counts c2]) / [dict get $counts cb]}] \
        swing_deviation [expr {abs(double([dict get $counts c2]) / [dict get $counts cb] / $swing_ratio - 1.0)}] \
        gain_dc_db [gain_db $coefficients 0.0 $fs] \
        gain_7k8_db [gain_db $coefficients 7812.5 $fs] \
        gain_50k_db [gain_db $coefficients 50e3 $fs]
}

# Least combined error first, read to 0.01 % because Cp is an estimate, then the least total
# capacitance to 0.1 pF, then the swing ratio nearer its target, then fewer units.
proc ::kulna::sizing::compare {left right} {
    set difference [expr {round(100.0 * [dict get $left error_pct]) - round(100.0 * [dict get $right error_pct])}]
    if {$difference != 0} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    set difference [expr {round([dict get $left capacitance_ff] / 100.0) - round([dict get $right capacitance_ff] / 100.0)}]
    if {$difference != 0} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    set difference [expr {[dict get $left swing_deviation] - [dict get $right swing_deviation]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    expr {[dict get $left total] - [dict get $right total]}
}

proc ::kulna::sizing::best {candidates} {
    if {[llength $candidates] == 0} {
        error "sizing: no candidates to choose from"
    }
    lindex [lsort -command ::kulna::sizing::compare $candidates] 0
}

# Whole counts with C1 = C3, CA near C4 over the damping target and CB from the loop target.
# The unit is the least that keeps every sampling capacitor at sampling_min_ff. Units above
# unit_max_ff are passed over, so every sampling branch keeps at least four units to spread
# around the array's centre.
# Windows around the targets are wide (30 % on CA, 2 units on CB) so that finite gain can pull
# the best set away from the ideal ratios.
proc ::kulna::sizing::search {args} {
    set settings [options $args]
    dict with settings {}
    set ideal [targets $f0 $q $fs]
    set damping [dict get $ideal c4_ca]
    set loop [dict get $ideal c2c3_cacb]
    set found {}
    for {set c4 1} {$c4 <= $count_max} {incr c4} {
        set ca_low [expr {max(1, int(floor(0.7 * $c4 / $damping)))}]
        set ca_high [expr {int(ceil(1.3 * $c4 / $damping))}]
        for {set ca $ca_low} {$ca <= $ca_high} {incr ca} {
            if {$c4 + $ca > $budget} break
            for {set c2 1} {$c2 <= $count_max} {incr c2} {
                set cb_low [expr {int(ceil($c2 / ($swing_ratio * (1.0 + $swing_tolerance))))}]
                set cb_high [expr {int(floor($c2 / ($swing_ratio * (1.0 - $swing_tolerance))))}]
                if {$c4 + $ca + $c2 + $cb_low + 2 > $budget} break
                for {set cb $cb_low} {$cb <= $cb_high} {incr cb} {
                    set middle [expr {int(round($loop * $ca * $cb / $c2))}]
                    for {set c1 [expr {max(1, $middle - 2)}]} {$c1 <= $middle + 2} {incr c1} {
                        if {$c4 + $ca + $c2 + $cb + 2 * $c1 > $budget} break
                        set counts [dict create c1 $c1 c2 $c2 c3 $c1 c4 $c4 ca $ca cb $cb]
                        if {[catch {evaluate $counts {*}$args} candidate]} continue
                        if {[dict get $candidate unit_ff] > $unit_max_ff} continue
                        lappend found $candidate
                    }
                }
            }
        }
    }
    if {[llength $found] == 0} {
        error "sizing: no count set fits $budget units"
    }
    lrange [lsort -command ::kulna::sizing::compare $found] 0 [expr {int($keep) - 1}]
}

proc ::kulna::sizing::table {candidates} {
    set lines [list [format "%3s %3s %3s %3s %3s %3s %7s %7s %5s %8s %8s %6s %9s %9s" \
        C1 C2 C3 C4 CA CB side_um unit_fF units f0_err_% Q_err_% C2/CB gain_7k8 gain_50k]]
    foreach candidate $candidates {
        set counts [dict get $candidate counts]
        lappend lines [format "%3d %3d %3d %3d %3d %3d %7.2f %7.1f %5d %8.3f %8.3f %6.3f %9.4f %9.3f" \
            {*}[lmap name {c1 c2 c3 c4 ca cb} {dict get $counts $name}] \
            [dict get $candidate side_um] [dict get $candidate unit_ff] [dict get $candidate total] \
            [dict get $candidate f0_error_pct] [dict get $candidate q_error_pct] \
            [dict get $candidate swing] [dict get $candidate gain_7k8_db] [dict get $candidate gain_50k_db]]
    }
    join $lines \n
}

# tclsh tcl/sizing.tcl ?-name value ...? searches; tclsh tcl/sizing.tcl evaluate ?-name value ...?
# prints the drawn counts (the search's best at its defaults, as tools/gen_sc_array.tcl takes
# them) under the options given.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "evaluate"} {
        set counts [dict get [lindex [::kulna::sizing::search -keep 1] 0] counts]
        puts [::kulna::sizing::table [list [::kulna::sizing::evaluate $counts {*}[lrange $::argv 1 end]]]]
    } else {
        puts [::kulna::sizing::table [::kulna::sizing::search {*}$::argv]]
    }
}
