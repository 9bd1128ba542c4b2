# Dynamic-range estimate of kulna_biquad: per-phase .noise of each op-amp plus kT/C.
#
# ngspice has no periodic noise analysis, so this is an estimate. The clock is held in each
# phase in turn and .noise is taken at the nodes sampled at that phase's end: V1 in P1, VOUT
# in P2, and VOUT in P1, where C3 samples it. Each device's spectrum is kept and summed by
# block (A1, A2, bias); the switches' noise is left out there, since each capacitor's 2 kT/C a
# clock already holds it. A block's broadband part is integrated over the whole band, sampled,
# and spread evenly over 0 to fs/2, so 2 x 50 kHz / fs of it falls in band; its in-band
# spectrum (flicker) is added again unfolded, which counts the in-band white part twice. Each
# source reaches VOUT through the filter's own transfer from the point where it enters the
# loop. Whatever shows on a node in its active phase enters as that op-amp's output noise, with
# the feedback factor each op-amp really has (its noise gain from a source in series with its
# non-inverting input). A2's output noise in P1 enters as the charge C3 takes from VOUT.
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
# q1 and q2 are lists of {coefficient delayed} terms: delayed 1 multiplies by z^-1. A direct
# term adds that many volts to VOUT at clock k outside the loop.
proc ::kulna::noise::transfer {counts frequency q1 q2 {direct ""}} {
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
    if {$direct ne ""} {
        set re [expr {$re + $direct}]
    }
    return [expr {$re * $re + $im * $im}]
}

# Where each source enters: the charge it puts into each integrator, per volt.
# A capacitor's kT/C enters as that capacitor's own signal would. An op-amp's output noise n
# at the end of its active phase is e/beta, with e the error on its virtual ground. Charge
# balance on that node, parasitic included, gives for A1
#   q1 = (CA + C4) (n[k] - n[k-1]) + (C1 + C3 + C4) beta1 n[k-1]
# and for A2 q2 = CB (n[k] - n[k-1]) + C2 beta2 n[k-1]: each switched capacitor carries e
# once a clock. A2's n[k] is on VOUT when it is sampled, but A2's hold phase replaces it on V2
# before C3 takes V2, so n[k] reaches VOUT directly and only C2 beta2 n[k-1] goes round the
# loop. Without measured feedback factors the parasitic-free ones are taken. Noise
# that C3 carries from VOUT in P1 enters as C3's signal does (entry c3); anything else left on
# V1 at the end of P1 is charge on the integrator: q1 = (CA + C4) m (entry v1), likewise q2 =
# CB m on VOUT (entry vout).
proc ::kulna::noise::entries {counts {beta1 ""} {beta2 ""}} {
    foreach name {1 2 3 4 A B} {
        set c$name [dict get $counts $name]
    }
    if {$beta1 eq ""} {
        set beta1 [expr {double($cA + $c4) / ($cA + $c4 + $c1 + $c3)}]
    }
    if {$beta2 eq ""} {
        set beta2 [expr {double($cB) / ($cB + $c2)}]
    }
    set back1 [expr {$cA + $c4 - ($c1 + $c3 + $c4) * $beta1}]

    dict create \
        input [list [list [list $c1 1]] {}] \
        c1 [list [list [list $c1 1]] {}] \
        c3 [list [list [list $c3 1]] {}] \
        c4 [list [list [list $c4 0]] {}] \
        c2 [list {} [list [list $c2 0]]] \
        a1 [list [list [list [expr {$cA + $c4}] 0] [list [expr {-$back1}] 1]] {}] \
        a2 [list {} [list [list [expr {$c2 * $beta2}] 1]] 1.0] \
        v1 [list [list [list [expr {$cA + $c4}] 0]] {}] \
        vout [list {} [list [list $cB 0]]]
}

# Integral of |G|^2 over 0 to the band's edge, by the trapezoid rule on 400 steps.
proc ::kulna::noise::band_power {counts entry} {
    variable band
    lassign $entry q1 q2 direct
    set steps 400
    set total 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set weight [expr {$index == 0 || $index == $steps ? 0.5 : 1.0}]
        set total [expr {$total + $weight * [transfer $counts [expr {$band * $index / $steps}] $q1 $q2 $direct]}]
    }
    return [expr {$total * $band / $steps}]
}

# SPECTRA

# {full in_band} of a noise power spectrum (V^2/Hz against Hz): its integral over all of it,
# and its in-band integral weighted by |G|^2 (the unfolded part), both by trapezoids.
proc ::kulna::noise::spectrum {frequencies power counts entry} {
    variable band
    lassign $entry q1 q2 direct
    set full 0.0
    set in_band 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set s0 [lindex $power $index-1]
        set s1 [lindex $power $index]
        set full [expr {$full + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
        if {$f1 <= $band} {
            set g0 [transfer $counts $f0 $q1 $q2 $direct]
            set g1 [transfer $counts $f1 $q1 $q2 $direct]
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
    set table [::kulna::measure::table_of $path $names $rows]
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

# The filter's core with a source in series with each op-amp's non-inverting input.
proc ::kulna::noise::core {root sources} {
    set stream [open [file join $root spice kulna_biquad.spice] r]
    set text [read $stream]
    close $stream
    if {![regexp {(?s)\.subckt kulna_core .*?\.ends kulna_core} $text core]} {
        error "noise: no kulna_core in spice/kulna_biquad.spice"
    }
    set core [string map {"kulna_core" "kulna_core_probed"} $core]
    foreach amp {1 2} {
        set old "xa$amp VDD VSS VB VG$amp A${amp}OUT VBP ota"
        if {[string first $old $core] < 0} {
            error "noise: kulna_core has no line '$old'"
        }
        set core [string map [list $old "vnoise$amp VB INP$amp [dict get $sources $amp]\nxa$amp VDD VSS INP$amp VG$amp A${amp}OUT VBP ota"] $core]
    }
    return $core
}

# The supplies, input and loads that every noise deck shares, and the probed core.
proc ::kulna::noise::common {header netlist root sources} {
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/kulna_biquad.spice"
.include "@ROOT@/benches/supplies.spice"
vin vin_source 0 dc 0.9 ac 0
rin vin_source vin 1k
cadc vout 0 2p
ctester tout 0 10p
}]
    append text [core $root $sources]\n
}

# Clock held in each phase: each op-amp's transfer from its source to V1 and VOUT, every
# device's noise at V1 and VOUT in P1 and at VOUT in P2, and one unit capacitor at 1 MHz.
proc ::kulna::noise::deck {folder header netlist root size} {
    lassign $size width length
    set text "* kulna-biquad noise: per-phase .noise with every device's summary, transfers and one unit\n"
    append text [common $header $netlist $root {1 {dc 0 ac 0} 2 {dc 0 ac 0}}]
    append text [string map [list @DIR@ $folder @W@ $width @L@ $length] {
vclk clk_source 0 0
rclk clk_source clk 50
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core_probed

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
alter vunit acmag = 0
set wr_singlescale
set wr_vecnames
setplot const
foreach phase 1 2
  if $phase = 1
    alter vclk dc = high
  else
    alter vclk dc = 0
  end
  foreach amp 1 2
    alter v.xdut.vnoise$amp acmag = 1
    ac dec 20 1 1g
    wrdata @DIR@/transfer_p{$phase}_a{$amp}.txt v(v1) v(vout)
    alter v.xdut.vnoise$amp acmag = 0
    setplot const
  end
end
alter vin acmag = 1
alter vclk dc = high
noise v(v1) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p1.txt all
setplot const
noise v(vout) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p1_vout.txt all
setplot const
alter vclk dc = 0
noise v(vout) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p2.txt all
.endc
.end
}]
}

# Writes and runs the deck in the folder; returns the unit's capacitance in fF.
proc ::kulna::noise::simulate {folder header netlist root size} {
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
    if {[regexp -line {^\s*(Error|ERROR).*} $log line]} {
        error "noise: ngspice said '$line'"
    }
    if {![regexp -line {^unit_ff = (\S+)} $log -> unit_ff] || ![string is double -strict $unit_ff]} {
        error "noise: the unit capacitor was not measured; see [file join $folder noise.log]"
    }
    return $unit_ff
}

# |H|^2 of a node in a transfer table: {frequencies powers}.
proc ::kulna::noise::gain_squared {path node} {
    set table [::kulna::measure::read_complex $path]
    if {![dict exists $table v($node)]} {
        error "noise: $path has no v($node)"
    }
    list [dict get $table frequency] [lmap value [dict get $table v($node)] {
        expr {[lindex $value 0] ** 2 + [lindex $value 1] ** 2}
    }]
}

# Feedback factor of each op-amp in its active phase: 1 / noise gain at 10 kHz, where the loop
# gain is high and the hold servo's pole long past.
proc ::kulna::noise::betas {folder} {
    set result {}
    foreach {amp phase node} {1 1 v1 2 2 vout} {
        lassign [gain_squared [file join $folder transfer_p${phase}_a$amp.txt] $node] frequencies gain
        set at [lsearch -real -sorted -bisect $frequencies 1e4]
        if {$at < 0 || abs([lindex $frequencies $at] / 1e4 - 1.0) > 0.01} {
            error "noise: no 10 kHz point in the transfer of A$amp"
        }
        set value [expr {1.0 / sqrt([lindex $gain $at])}]
        if {$value <= 0.3 || $value > 1.0} {
            error "noise: A$amp's feedback factor came out $value"
        }
        lappend result $value
    }
    return $result
}

proc ::kulna::noise::estimate {folder header netlist temperature root} {
    variable boltzmann
    variable fs
    variable band
    variable swing_rms
    lassign [counts $netlist] counts size
    set unit_ff [simulate $folder $header $netlist $root $size]
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    lassign [betas $folder] beta1 beta2
    set entries [entries $counts $beta1 $beta2]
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
    # A2's noise on VOUT in P1 is what C3 takes; anything else on a node in its active phase
    # disturbs that op-amp's own loop and enters as its noise.
    set phases {p1 noise_p1.txt {a1 a1 bias a1} p1 noise_p1_vout.txt {a2 c3} p2 noise_p2.txt {a2 a2 a1 a2 bias a2}}
    foreach {phase table roles} $phases {
        set spectra [blocks [file join $folder $table] $groups]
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
        set power 0.0
        foreach phase [dict keys [dict get $block $group]] {
            set power [expr {$power + [dict get $block $group $phase]}]
        }
        lappend lines noise_${group}_uv $power
    }
    lappend lines noise_uv $total

    puts [format "band_khz = %.6g" [expr {1e-3 * $band}]]
    puts [format "unit_ff = %.4g" $unit_ff]
    puts [format "beta1 = %.4g" $beta1]
    puts [format "beta2 = %.4g" $beta2]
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
    # A row that sets the clock period moves the band with it: the corner is a 40th of the clock.
    if {[info exists env(SIGNOFF_PERIOD)]} {
        if {![string is double -strict $env(SIGNOFF_PERIOD)] || $env(SIGNOFF_PERIOD) <= 0} {
            puts stderr "Error: SIGNOFF_PERIOD is '$env(SIGNOFF_PERIOD)', not a period in seconds"
            exit 1
        }
        set ::kulna::noise::fs [expr {1.0 / $env(SIGNOFF_PERIOD)}]
        set ::kulna::noise::band [expr {$::kulna::noise::fs / 40.0}]
    }
    if {[catch {::kulna::noise::estimate $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_TEMP) [pwd]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
    source [file join [file dirname [file normalize [info script]]] cputime.tcl]
    puts [format "cpu_s = %.1f" [::kulna::cputime::seconds]]
}
