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
# length (default 2 ms). NOISE_CHECK_REUSE names a folder of earlier transient tables
# (CORNER/tran_NAME.txt, same design and length); those found are read, the rest simulated.

source [file join [file dirname [file normalize [info script]]] noise.tcl]

namespace eval ::kulna::check {
    variable step 5e-9
    variable period 500e-9
    variable first 248e-9
    variable settle_clocks 84
    variable seeds {rc 101 a1 211 a2 307}
}

# Running filter, one op-amp's source live.
proc ::kulna::check::tran_deck {folder header netlist root amp sigma seed stop} {
    variable step
    # The source steps half a step after the clock's edges, which fall on whole steps; steps
    # on the same instant stopped the run with a timestep too small.
    set sources {1 {dc 0} 2 {dc 0}}
    dict set sources $amp "dc 0 trrandom(2 $step [expr {$step / 2.0}] $sigma 0)"
    set text "* kulna-biquad noise check: seeded white noise on A$amp's input\n"
    append text [::kulna::noise::common $header $netlist $root $sources]
    append text [string map [list @DIR@ $folder @AMP@ $amp @STOP@ $stop @STEP@ $step @SEED@ $seed] {
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_source clk 50
.include "@ROOT@/benches/mode00.spice"
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core_probed

* Gear integration: with the trapezoid rule 2 ms runs stalled at SG with a timestep too small
* (one still did with gear, later in the run).
.option klu method=gear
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

# rms of the samples' spectrum from the first bin up to the band's edge; a bin of amplitude A
# holds A^2 / 2, and no bin from the first on holds the mean.
proc ::kulna::check::in_band_rms {samples} {
    variable period
    set count [llength $samples]
    if {$count < 4} {
        error "noise check: $count samples are too few for a spectrum"
    }
    set last [expr {int(floor($::kulna::noise::band * $count * $period))}]
    set power 0.0
    for {set bin 1} {$bin <= $last} {incr bin} {
        lassign [::kulna::measure::bin $samples $bin] re im
        set power [expr {$power + 0.5 * ($re * $re + $im * $im)}]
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

proc ::kulna::check::main {folder header netlist temperature root} {
    variable step
    variable period
    variable seeds
    set milliseconds [expr {[info exists ::env(NOISE_CHECK_MS)] ? $::env(NOISE_CHECK_MS) : 2.0}]
    set count [expr {int(round($milliseconds * 1e-3 / $period))}]
    set stop [expr {$::kulna::check::first + ($::kulna::check::settle_clocks + $count + 1) * $period}]
    lassign [::kulna::noise::counts $netlist] counts size
    set share [expr {2.0 / $::kulna::noise::fs}]

    # transfers, feedback factors and each op-amp's white level, from the estimate's own deck
    ::kulna::noise::simulate $folder $header $netlist $root $size
    lassign [::kulna::noise::betas $folder] beta1 beta2
    puts [format "beta1 = %.4g" $beta1]
    puts [format "beta2 = %.4g" $beta2]
    set groups {a1 .xa1. a2 .xa2.}
    set blocks1 [::kulna::noise::blocks [file join $folder noise_p1.txt] $groups]
    set blocks2 [::kulna::noise::blocks [file join $folder noise_p2.txt] $groups]
    set frequencies [dict get $blocks1 frequency]
    set at [lsearch -real -sorted -bisect $frequencies 2e6]
    foreach {amp phase node blocks} [list 1 1 v1 $blocks1 2 2 vout $blocks2] {
        lassign [::kulna::noise::gain_squared [file join $folder transfer_p${phase}_a$amp.txt] $node] - gain
        if {[llength $gain] != [llength $frequencies]} {
            error "noise check: transfer and noise grids differ"
        }
        set density($amp) [expr {sqrt([lindex [dict get $blocks a$amp] $at] / [lindex $gain $at])}]
        puts [format "e_n_a%d_nv = %.4g" $amp [expr {1e9 * $density($amp)}]]
        puts [format "e_n_a%d_at_mhz = %.4g" $amp [expr {1e-6 * [lindex $frequencies $at]}]]
    }

    # the estimate's method on the white sources, each route {phase node entry}
    set entries [::kulna::noise::entries $counts $beta1 $beta2]
    set routes {1 {{1 v1 a1} {2 vout a2}} 2 {{2 vout a2} {1 vout c3}}}
    foreach amp {1 2} {
        set estimate($amp) 0.0
        foreach route [dict get $routes $amp] {
            lassign $route phase node entry_name
            lassign [::kulna::noise::gain_squared [file join $folder transfer_p${phase}_a$amp.txt] $node] - gain
            set power [lmap value $gain {expr {$value * $density($amp) ** 2}}]
            set entry [dict get $entries $entry_name]
            lassign [::kulna::noise::spectrum $frequencies $power $counts $entry] full in_band
            set estimate($amp) [expr {$estimate($amp) + $full * $share * [::kulna::noise::band_power $counts $entry] + $in_band}]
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
        if {[info exists ::env(NOISE_CHECK_REUSE)]} {
            set earlier [file join $::env(NOISE_CHECK_REUSE) [file tail $folder] tran_$name.txt]
            if {[file exists $earlier]} {
                file copy -force $earlier [file join $folder tran_$name.txt]
                puts "transient_$name = read from $earlier"
                continue
            }
        }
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
    source [file join [file dirname [file normalize [info script]]] cputime.tcl]
    puts [format "cpu_s = %.1f" [::kulna::cputime::seconds]]
}
