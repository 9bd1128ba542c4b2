# Dynamic-range estimate of kulna_biquad: per-phase .noise of each op-amp plus kT/C.
#
# ngspice has no periodic noise analysis, so this is an estimate. The clock is held in each
# phase in turn and .noise is taken at the node sampled at that phase's end: V1 in P1 and
# VOUT in P2. Each device's spectrum is kept and summed by block (A1, A2, bias); the
# switches' noise is left out there, since each capacitor's 2 kT/C a clock already holds it.
# A block's broadband part is integrated over the whole band, sampled, and spread evenly over
# 0 to fs/2, so 2 x 50 kHz / fs of it falls in band; its in-band spectrum (flicker) is added
# again unfolded, which counts the in-band white part twice. Each source reaches VOUT through
# the filter's own transfer from the point where it enters the loop. Whatever shows on a node
# in its active phase enters as that op-amp's output noise; A2's output noise in its hold phase
# (P1) reaches V1 through C3 and enters as a charge.
#
# Run by signoff as a command bench: tclsh tcl/noise.tcl, with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_TEMP set.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kulna::noise {
    variable boltzmann 1.380649e-23
    variable fs 2e6
    variable band 50e3
    variable swing_rms [expr {0.8 / (2.0 * sqrt(2.0))}]
}

# CAPACITORS

# Unit counts of each capacitor of the array, by the nets on its plates (top plate first),
# and the unit's W and L, inside sc_array. This reads the schematic's netlist and the extracted one alike;
# dummies with both plates on SG are left out. Every unit must be the same size.
proc ::kulna::noise::counts {netlist} {
    set stream [open $netlist r]
    set text [read $stream]
    close $stream
    if {![regexp -nocase -indices {\n\.subckt\s+sc_array\s} "\n$text" start]} {
        error "noise: the netlist has no subcircuit sc_array"
    }
    set text [string range "\n$text" [lindex $start 1] end]
    set text [string range $text 0 [string first "\n.ends" [string tolower $text]]]
    set branches {vg1/v1 A vg2/v2 B c1_top/c1_bottom 1 c2_top/c2_bottom 2 c3_top/c3_bottom 3 c4_top/c4_bottom 4}
    set counts [dict create]
    set sizes {}
    foreach {whole top bottom values} [regexp -all -inline -nocase -line \
            {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1(\s.*)$} $text] {
        set plates [string tolower $top/$bottom]
        if {$plates eq "sg/sg"} {
            continue
        }
        if {![dict exists $branches $plates]} {
            error "noise: a unit sits between $top and $bottom, which is no capacitor of the array"
        }
        if {![regexp -nocase {\mw=(\S+)} $values -> width] || ![regexp -nocase {\ml=(\S+)} $values -> length]} {
            error "noise: a unit on $top has no W and L"
        }
        dict incr counts [dict get $branches $plates]
        lappend sizes [list [expr {double($width)}] [expr {double($length)}]]
    }
    foreach branch {1 2 3 4 A B} {
        if {![dict exists $counts $branch]} {
            error "noise: the netlist has no unit of C$branch"
        }
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "noise: the units are not all one size: [lsort -unique $sizes]"
    }
    return [list $counts [lindex $sizes 0]]
}

# TRANSFER TO VOUT

proc ::kulna::noise::cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc ::kulna::noise::cscale {k a} {list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]}

# |VOUT|^2 for charges q1 into integrator 1 and q2 into integrator 2 at clock k, from
#   (CA + C4) V1[k] = CA V1[k-1] + C1 VIN[k-1] - C3 V2[k-1] + q1[k]
#   CB V2[k] = CB V2[k-1] + C2 V1[k] + q2[k]
# so V2 = (C2 Q1 + a Q2) / (a b + C2 C3 z^-1), a = CA + C4 - CA z^-1, b = CB (1 - z^-1).
# q1 and q2 are lists of {coefficient delayed} terms: delayed 1 multiplies by z^-1.
proc ::kulna::noise::transfer {counts frequency q1 q2} {
    variable fs
    foreach name {1 2 3 4 A B} {
        set c$name [dict get $counts $name]
    }
    set angle [expr {-2.0 * acos(-1.0) * $frequency / $fs}]
    set delay [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set a [cadd [list [expr {$cA + $c4}] 0.0] [cscale [expr {-$cA}] $delay]]
    set b [cadd [list $cB 0.0] [cscale [expr {-$cB}] $delay]]
    set charges {}
    foreach terms [list $q1 $q2] {
        set charge {0.0 0.0}
        foreach term $terms {
            lassign $term coefficient delayed
            set charge [cadd $charge [expr {$delayed ? [cscale $coefficient $delay] : [list $coefficient 0.0]}]]
        }
        lappend charges $charge
    }
    lassign $charges first second
    set numerator [cadd [cscale $c2 $first] [::kulna::measure::complex_multiply $a $second]]
    set denominator [cadd [::kulna::measure::complex_multiply $a $b] [cscale [expr {$c2 * $c3}] $delay]]
    lassign [::kulna::measure::complex_divide $numerator $denominator] re im
    return [expr {$re * $re + $im * $im}]
}

# Where each source enters: the charge it puts into each integrator, per volt.
# A capacitor's kT/C enters as that capacitor's own signal would. An op-amp's output noise n
# at the end of its active phase is e/beta, with e its input noise; charge balance on the
# virtual ground then gives, for A1, q1 = (CA + C4) n[k] - CA beta1 n[k-1], and for A2,
# q2 = CB n[k] - CB beta2 n[k-1], beta taken without parasitics (a larger beta, so more noise).
# Noise that a switched capacitor carries onto V1 by the end of P1 is charge left on the
# integrator: q1 = (CA + C4) m (entry v1), and likewise q2 = CB m on VOUT (entry vout).
proc ::kulna::noise::entries {counts} {
    foreach name {1 2 3 4 A B} {
        set c$name [dict get $counts $name]
    }
    set beta1 [expr {double($cA + $c4) / ($cA + $c4 + $c1 + $c3)}]
    set beta2 [expr {double($cB) / ($cB + $c2)}]
    dict create \
        input [list [list [list $c1 1]] {}] \
        c1 [list [list [list $c1 1]] {}] \
        c3 [list [list [list $c3 1]] {}] \
        c4 [list [list [list $c4 0]] {}] \
        c2 [list {} [list [list $c2 0]]] \
        a1 [list [list [list [expr {$cA + $c4}] 0] [list [expr {-$cA * $beta1}] 1]] {}] \
        a2 [list {} [list [list $cB 0] [list [expr {-$cB * $beta2}] 1]]] \
        v1 [list [list [list [expr {$cA + $c4}] 0]] {}] \
        vout [list {} [list [list $cB 0]]]
}

# Integral of |G|^2 over 0 to the band's edge, by the trapezoid rule on 400 steps.
proc ::kulna::noise::band_power {counts entry} {
    variable band
    lassign $entry q1 q2
    set steps 400
    set total 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set weight [expr {$index == 0 || $index == $steps ? 0.5 : 1.0}]
        set total [expr {$total + $weight * [transfer $counts [expr {$band * $index / $steps}] $q1 $q2]}]
    }
    return [expr {$total * $band / $steps}]
}

# SPECTRA

# {full in_band} of a noise power spectrum (V^2/Hz against Hz): its integral over all of it,
# and its in-band integral weighted by |G|^2 (the unfolded part), both by trapezoids.
proc ::kulna::noise::spectrum {frequencies power counts entry} {
    variable band
    lassign $entry q1 q2
    set full 0.0
    set in_band 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set s0 [lindex $power $index-1]
        set s1 [lindex $power $index]
        set full [expr {$full + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
        if {$f1 <= $band} {
            set g0 [transfer $counts $f0 $q1 $q2]
            set g1 [transfer $counts $f1 $q1 $q2]
            set in_band [expr {$in_band + 0.5 * ($s0 * $g0 + $s1 * $g1) * ($f1 - $f0)}]
        }
    }
    return [list $full $in_band]
}

# Power spectra of each block from a table of ngspice's noise summaries (wrdata of every
# vector of the noise1 plot). A device's own column is the sum of its components, whose
# columns carry its name plus a suffix; only the own columns are added. Blocks are named by
# the instance path that their devices sit under.
proc ::kulna::noise::blocks {path groups} {
    # wrdata of every vector writes the frequency scale twice; the copy is dropped once it is
    # seen to be equal, and any other repeated name fails.
    lassign [::kulna::measure::read_rows $path] names rows
    if {[lrange $names 0 1] eq {frequency frequency}} {
        foreach row $rows {
            if {[lindex $row 0] != [lindex $row 1]} {
                error "noise: $path has two frequency columns that differ"
            }
        }
        set names [lreplace $names 1 1]
        set rows [lmap row $rows {lreplace $row 1 1}]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "noise: $path repeats a column name"
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    set devices {}
    foreach name $names {
        if {![string match onoise?* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        if {[regexp {^(.*)[._][^._]+$} $name -> owner] && $owner in $names} {
            continue
        }
        lappend devices $name
    }
    if {[llength $devices] == 0} {
        error "noise: $path has no device noise summaries"
    }
    set frequencies [::kulna::measure::column $table frequency]
    set result [dict create frequency $frequencies]
    foreach {group pattern} $groups {
        set power [lrepeat [llength $frequencies] 0.0]
        set found 0
        foreach name $devices {
            if {[string match *$pattern* $name]} {
                incr found
                set power [lmap total $power density [::kulna::measure::column $table $name] {
                    expr {$total + $density * $density}
                }]
            }
        }
        if {$found == 0} {
            error "noise: no device of $group ($pattern) in $path"
        }
        dict set result $group $power
    }
    return $result
}

# ESTIMATE

proc ::kulna::noise::deck {folder header netlist root size} {
    lassign $size width length
    return [string map [list @DIR@ $folder @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @W@ $width @L@ $length] {* kulna-biquad noise: per-phase .noise with every device's summary, and one unit capacitor
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/kulna_biquad.spice"

.include "@ROOT@/benches/supplies.spice"
vclk clk_source 0 0
rclk clk_source clk 50
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k
vin vin_source 0 dc 0.9 ac 1
rin vin_source vin 1k
cadc vout 0 2p
ctester tout 0 10p
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core

* With the switches held an integrator has no DC feedback: a noiseless 1 GOhm from each output
* to its virtual ground, with 0.3 nA drawn from the virtual ground, holds the output at 0.9 V.
rdc1 v1 vg1 1g noisy=0
idc1 vg1 0 0.3n
rdc2 vout vg2 1g noisy=0
idc2 vg2 0 0.3n

vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=@W@ L=@L@

.control
op
let supply = v(vdd)
setplot const
let high = op1.supply
ac lin 1 1meg 1meg
let unit_ff = 1e15 * abs(i(vunit)) / (2 * pi * 1e6)
echo "unit_ff = $&unit_ff"
set wr_singlescale
set wr_vecnames
setplot const
alter vclk dc = high
noise v(v1) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p1.txt all
setplot const
alter vclk dc = 0
noise v(vout) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p2.txt all
.endc
.end
}]
}

proc ::kulna::noise::estimate {folder header netlist temperature root} {
    variable boltzmann
    variable fs
    variable band
    variable swing_rms
    lassign [counts $netlist] counts size
    set path [file join $folder noise.sp]
    set stream [open $path w]
    puts $stream [deck $folder $header $netlist $root $size]
    close $stream
    if {[catch {exec ngspice -b $path > [file join $folder noise.log] 2>@1}]} {
        error "noise: ngspice failed; see [file join $folder noise.log]"
    }
    set stream [open [file join $folder noise.log] r]
    set log [read $stream]
    close $stream
    if {![regexp -line {^unit_ff = (\S+)} $log -> unit_ff] || ![string is double -strict $unit_ff]} {
        error "noise: the unit capacitor was not measured; see [file join $folder noise.log]"
    }
    if {[regexp -line {^\s*(Error|ERROR).*} $log line]} {
        error "noise: ngspice said '$line'"
    }
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set entries [entries $counts]
    set share [expr {1.0 / ($fs / 2.0)}]

    # kT/C of each sampling capacitor, 2 kT/C a clock
    set lines {}
    set total 0.0
    foreach branch {1 2 3 4} {
        set capacitance [expr {[dict get $counts $branch] * $unit_ff * 1e-15}]
        set power [expr {2.0 * $kt / $capacitance * $share * [band_power $counts [dict get $entries c$branch]]}]
        lappend lines noise_ktc_c${branch}_uv $power
        set total [expr {$total + $power}]
    }
    lappend lines noise_ktc_uv $total

    # Blocks in each phase: folded broadband part plus unfolded in-band part
    set groups {a1 .xa1. a2 .xa2. bias .xbias.}
    # A2's noise on V1 at the end of P1 came through C3, a charge that stays on CA; anything
    # else on a node in its active phase disturbs that op-amp's own loop and enters as its noise.
    set phases {p1 {a1 a1 a2 v1 bias a1} p2 {a2 a2 a1 a2 bias a2}}
    foreach {phase roles} $phases {
        set spectra [blocks [file join $folder noise_$phase.txt] $groups]
        foreach {group entry_name} $roles {
            set entry [dict get $entries $entry_name]
            lassign [spectrum [dict get $spectra frequency] [dict get $spectra $group] $counts $entry] full in_band
            set power [expr {$full * $share * [band_power $counts $entry] + $in_band}]
            lappend lines noise_${group}_${phase}_sampled_uv $full noise_${group}_${phase}_uv $power
            dict set block $group $phase $power
            set total [expr {$total + $power}]
        }
    }
    foreach group {a1 a2 bias} {
        lappend lines noise_${group}_uv [expr {[dict get $block $group p1] + [dict get $block $group p2]}]
    }
    lappend lines noise_uv $total

    puts [format "unit_ff = %.4g" $unit_ff]
    foreach {name power} $lines {
        puts [format "%s = %.4g" $name [expr {1e6 * sqrt($power)}]]
    }
    puts [format "dr_db = %.4g" [expr {20.0 * log10($swing_rms / sqrt($total))}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; this runs as a signoff command bench"
            exit 1
        }
    }
    if {[catch {::kulna::noise::estimate $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_TEMP) [pwd]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
