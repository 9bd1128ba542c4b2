# Transient cross-check of the noise estimate, outside CI (make noise-check).
#
# A seeded Gaussian source (trrandom type 2) in series with one op-amp's non-inverting input
# stands for that op-amp's white noise: sigma = e_n / sqrt(2 TS) for a one-sided density e_n,
# taken from the op-amp's own .noise at 2 MHz over its transfer from that input. The filter
# runs with its input on SG and VOUT is sampled once a clock where the benches sample it. The
# in-band rms of the samples is set against the estimate's method applied to the same white
# source, through the same transfers. 1/f noise is not in the transient and stays with the
# estimate. A plain RC driven by the same kind of source first proves the scale.
#
# Run by signoff as a command bench (benches/noise_check.toml), with SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set. NOISE_CHECK_MS sets the sampled
# length (default 2 ms).

source [file join [file dirname [file normalize [info script]]] noise.tcl]

namespace eval ::kulna::check {
    variable step 5e-9
    variable period 500e-9
    variable first 248e-9
    variable settle_clocks 84
    variable seeds {rc 101 a1 211 a2 307}
}

# The filter's core with a source in series with each op-amp's non-inverting input.
proc ::kulna::check::core {root sources} {
    set stream [open [file join $root spice kulna_biquad.spice] r]
    set text [read $stream]
    close $stream
    if {![regexp {(?s)\.subckt kulna_core .*?\.ends kulna_core} $text core]} {
        error "noise check: no kulna_core in spice/kulna_biquad.spice"
    }
    set core [string map {"kulna_core" "kulna_core_probed"} $core]
    foreach amp {1 2} {
        set old "xa$amp VDD VSS VB VG$amp A${amp}OUT VBP ota"
        if {[string first $old $core] < 0} {
            error "noise check: kulna_core has no line '$old'"
        }
        set core [string map [list $old "vnoise$amp VB INP$amp [dict get $sources $amp]\nxa$amp VDD VSS INP$amp VG$amp A${amp}OUT VBP ota"] $core]
    }
    return $core
}

proc ::kulna::check::common {header netlist root} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/kulna_biquad.spice"
.include "@ROOT@/benches/supplies.spice"
vin vin_source 0 dc 0.9
rin vin_source vin 1k
cadc vout 0 2p
ctester tout 0 10p
}]
}

# Held clock: each op-amp's transfer from its source to V1 in P1 and to VOUT in P2, and each
# block's .noise at those nodes.
proc ::kulna::check::ac_deck {folder header netlist root} {
    set text "* kulna-biquad noise check: transfers from each op-amp's input\n"
    append text [common $header $netlist $root]
    append text [core $root {1 {dc 0 ac 0} 2 {dc 0 ac 0}}]\n
    append text [string map [list @DIR@ $folder] {
vclk clk_source 0 0
rclk clk_source clk 50
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core_probed
rdc1 v1 vg1 1g noisy=0
idc1 vg1 0 0.3n
rdc2 vout vg2 1g noisy=0
idc2 vg2 0 0.3n

.control
op
let supply = v(vdd)
setplot const
let high = op1.supply
set wr_singlescale
set wr_vecnames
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
alter vclk dc = 0
noise v(vout) vin dec 20 1 1g 1
setplot previous
wrdata @DIR@/noise_p2.txt all
.endc
.end
}]
}

# Running filter, one op-amp's source live.
proc ::kulna::check::tran_deck {folder header netlist root amp sigma seed stop} {
    variable step
    # The source steps half a step after the clock's edges, which fall on whole steps; steps
    # on the same instant stopped the run with a timestep too small.
    set sources {1 {dc 0} 2 {dc 0}}
    dict set sources $amp "dc 0 trrandom(2 $step [expr {$step / 2.0}] $sigma 0)"
    set text "* kulna-biquad noise check: seeded white noise on A$amp's input\n"
    append text [common $header $netlist $root]
    append text [core $root $sources]\n
    append text [string map [list @DIR@ $folder @AMP@ $amp @STOP@ $stop @STEP@ $step @SEED@ $seed] {
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_source clk 50
.include "@ROOT@/benches/mode00.spice"
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core_probed

.option klu
.control
set rndseed = @SEED@
save v(vout)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DIR@/tran_a@AMP@.txt v(vout)
.endc
.end
}]
    return [string map [list @ROOT@ $root] $text]
}

# A plain RC (1 kOhm, 159.15 pF, 1 MHz) from the same kind of source.
proc ::kulna::check::rc_deck {folder sigma seed stop} {
    variable step
    return [string map [list @DIR@ $folder @SIGMA@ $sigma @STOP@ $stop @STEP@ $step @DELAY@ [expr {$step / 2.0}] @SEED@ $seed] {* noise check: the source's scale on a plain RC
vsource in 0 dc 0 trrandom(2 @STEP@ @DELAY@ @SIGMA@ 0)
r1 in out 1k
c1 out 0 159.155p
.control
set rndseed = @SEED@
save v(out)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DIR@/tran_rc.txt v(out)
.endc
.end
}]
}

# RECORDS

# Samples once a clock after settling.
proc ::kulna::check::samples {path name count} {
    variable first
    variable period
    variable settle_clocks
    set table [::kulna::measure::read_table $path]
    set at [::kulna::measure::instants [expr {$first + $settle_clocks * $period}] $period $count]
    ::kulna::measure::sample [::kulna::measure::column $table time] [::kulna::measure::column $table $name] $at
}

# rms of the samples' spectrum from the first bin up to the band's edge, the mean removed.
proc ::kulna::check::in_band_rms {samples} {
    variable period
    set count [llength $samples]
    if {$count < 2} {
        error "noise check: $count samples are too few for a spectrum"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set last [expr {int(floor($::kulna::noise::band * $count * $period))}]
    set power 0.0
    set pi [expr {acos(-1.0)}]
    for {set bin 1} {$bin <= $last} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set re [expr {$re + ($value - $mean) * cos($angle)}]
            set im [expr {$im - ($value - $mean) * sin($angle)}]
            incr index
        }
        set power [expr {$power + 2.0 * ($re * $re + $im * $im) / ($count * $count)}]
    }
    return [expr {sqrt($power)}]
}

proc ::kulna::check::rms {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / $count)}]
}

# |H|^2 of a transfer table's column.
proc ::kulna::check::gain_squared {path node} {
    set table [::kulna::measure::read_complex $path]
    if {![dict exists $table v($node)]} {
        error "noise check: $path has no v($node)"
    }
    list [dict get $table frequency] [lmap value [dict get $table v($node)] {
        expr {[lindex $value 0] ** 2 + [lindex $value 1] ** 2}
    }]
}


proc ::kulna::check::main {folder header netlist temperature root} {
    variable step
    variable period
    variable seeds
    set milliseconds [expr {[info exists ::env(NOISE_CHECK_MS)] ? $::env(NOISE_CHECK_MS) : 2.0}]
    set count [expr {int(round($milliseconds * 1e-3 / $period))}]
    set stop [expr {$::kulna::check::first + ($::kulna::check::settle_clocks + $count + 1) * $period}]
    lassign [::kulna::noise::counts $netlist] counts size
    set entries [::kulna::noise::entries $counts]
    set share [expr {2.0 / $::kulna::noise::fs}]

    # transfers and each op-amp's white level
    set path [file join $folder ac.sp]
    set stream [open $path w]
    puts $stream [ac_deck $folder $header $netlist $root]
    close $stream
    if {[catch {exec ngspice -b $path > [file join $folder ac.log] 2>@1}]} {
        error "noise check: the AC deck failed; see [file join $folder ac.log]"
    }
    set blocks1 [::kulna::noise::blocks [file join $folder noise_p1.txt] {a1 .xa1. a2 .xa2.}]
    set blocks2 [::kulna::noise::blocks [file join $folder noise_p2.txt] {a1 .xa1. a2 .xa2.}]
    set frequencies [dict get $blocks1 frequency]
    set at [lsearch -real -sorted -bisect $frequencies 2e6]
    foreach {amp phase node blocks} [list 1 1 v1 $blocks1 2 2 vout $blocks2] {
        lassign [gain_squared [file join $folder transfer_p${phase}_a$amp.txt] $node] transfer_frequencies gain
        if {[llength $gain] != [llength $frequencies]} {
            error "noise check: transfer and noise grids differ"
        }
        set density($amp) [expr {sqrt([lindex [dict get $blocks a$amp] $at] / [lindex $gain $at])}]
        puts [format "e_n_a%d_nv = %.4g" $amp [expr {1e9 * $density($amp)}]]
        puts [format "e_n_a%d_at_mhz = %.4g" $amp [expr {1e-6 * [lindex $frequencies $at]}]]
    }

    # the estimate's method on the white sources: each path is {phase node entry}
    set paths {1 {{1 v1 a1} {2 vout a2}} 2 {{2 vout a2} {1 v1 v1}}}
    foreach amp {1 2} {
        set estimate($amp) 0.0
        set landed($amp) 0.0
        foreach route [dict get $paths $amp] {
            lassign $route phase node entry_name
            lassign [gain_squared [file join $folder transfer_p${phase}_a$amp.txt] $node] - gain
            set power [lmap value $gain {expr {$value * $density($amp) ** 2}}]
            set entry [dict get $entries $entry_name]
            lassign [::kulna::noise::spectrum $frequencies $power $counts $entry] full in_band
            set part [expr {$full * $share * [::kulna::noise::band_power $counts $entry] + $in_band}]
            set estimate($amp) [expr {$estimate($amp) + $part}]
            if {$entry_name eq "a$amp"} {
                set landed($amp) [expr {$landed($amp) + $part}]
            }
        }
    }

    # transients: the RC and the filter with each op-amp's source, side by side
    set rc_density 20e-9
    set rc_sigma [expr {$rc_density / sqrt(2.0 * $step)}]
    set decks [list rc [rc_deck $folder $rc_sigma [dict get $seeds rc] $stop]]
    foreach amp {1 2} {
        set sigma($amp) [expr {$density($amp) / sqrt(2.0 * $step)}]
        lappend decks a$amp [tran_deck $folder $header $netlist $root $amp $sigma($amp) [dict get $seeds a$amp] $stop]
    }
    set runs {}
    foreach {name text} $decks {
        set path [file join $folder tran_$name.sp]
        set stream [open $path w]
        puts $stream $text
        close $stream
        lappend runs $name [open "|ngspice -b $path > [file join $folder tran_$name.log] 2>@1" w]
    }
    foreach {name channel} $runs {
        set log [file join $folder tran_$name.log]
        if {[catch {close $channel}]} {
            error "noise check: the $name transient failed; see $log"
        }
        set stream [open $log r]
        set text [read $stream]
        close $stream
        if {[regexp -line {^.*(Error|too small|aborted).*$} $text line]} {
            error "noise check: the $name transient said '$line'; see $log"
        }
    }

    # the RC: whole rms and in-band rms against theory
    set samples [samples [file join $folder tran_rc.txt] v(out) $count]
    set expected [expr {$rc_density * sqrt(acos(-1.0) / 2.0 * 1e6)}]
    set rho [expr {exp(-2.0 * acos(-1.0) * 1e6 * $period)}]
    set edge [expr {acos(-1.0) * $::kulna::noise::band * 2.0 * $period}]
    set fraction [expr {2.0 / acos(-1.0) * atan((1.0 + $rho) / (1.0 - $rho) * tan($edge / 2.0))}]
    puts [format "rc_rms_expected_uv = %.4g" [expr {1e6 * $expected}]]
    puts [format "rc_rms_uv = %.4g" [expr {1e6 * [rms $samples]}]]
    puts [format "rc_in_band_expected_uv = %.4g" [expr {1e6 * $expected * sqrt($fraction)}]]
    puts [format "rc_in_band_uv = %.4g" [expr {1e6 * [in_band_rms $samples]}]]

    # the filter: in-band rms at VOUT against the estimate for the same white source
    foreach amp {1 2} {
        set samples [samples [file join $folder tran_a$amp.txt] v(vout) $count]
        set measured [in_band_rms $samples]
        puts [format "a%d_sigma_uv = %.4g" $amp [expr {1e6 * $sigma($amp)}]]
        puts [format "a%d_transient_uv = %.4g" $amp [expr {1e6 * $measured}]]
        puts [format "a%d_estimate_uv = %.4g" $amp [expr {1e6 * sqrt($estimate($amp))}]]
        puts [format "a%d_active_only_uv = %.4g" $amp [expr {1e6 * sqrt($landed($amp))}]]
        puts [format "a%d_difference_db = %.3g" $amp [expr {20.0 * log10($measured / sqrt($estimate($amp)))}]]
    }
    puts [format "samples = %d" $count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; this runs as a signoff command bench"
            exit 1
        }
    }
    if {[catch {::kulna::check::main $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_TEMP) [pwd]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
