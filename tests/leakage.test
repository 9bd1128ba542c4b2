package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl leakage.tcl]

# A leakage table with the clock stopped at 10 us: V1 and VOUT drift as
#   d(V1)/dt = -(i1) / 3 pF,  d(VOUT)/dt = -(i2) / 6 pF + 0.1 x d(V1)/dt,
# with i1 = 2 pA and i2 = 1 pA on their own, 1 nA more into VG1 in window B (stop + 20 to 37 us)
# and into VG2 in window C (stop + 37 us on), as benches/leakage.sp steps them.
proc leakage_run {folder} {
    file mkdir $folder
    set stop 10e-6
    set stream [open [file join $folder leakage.txt] w]
    puts $stream "time v(v1) v(vout) v(clk)"
    set v1 0.9
    set vout 1.3
    set step 10e-9
    for {set index 0} {$index <= 7000} {incr index} {
        set time [expr {$index * $step}]
        puts $stream [format "%.9e %.12f %.12f 0" $time $v1 $vout]
        set after [expr {$time - $stop}]
        set i1 2e-12
        set i2 1e-12
        if {$after >= 20e-6 && $after < 37e-6} { set i1 [expr {$i1 + 1e-9}] }
        if {$after >= 37e-6} { set i2 [expr {$i2 + 1e-9}] }
        if {$after < 0} { continue }
        set d1 [expr {-$i1 / 3e-12}]
        set d2 [expr {-$i2 / 6e-12 + 0.1 * $d1}]
        set v1 [expr {$v1 + $d1 * $step}]
        set vout [expr {$vout + $d2 * $step}]
    }
    close $stream
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test leakage-1 {the currents on their own and the capacitances the known currents charge} -body {
    set folder [makeDirectory leakage_a]
    leakage_run $folder
    set text [exec tclsh $script -dir $folder -stop 10e-6]
    list [format %.3f [printed $text i_vg1_pa]] [format %.3f [printed $text i_vg2_pa]] \
        [format %.3f [printed $text c_vg1_v1_pf]] [format %.3f [printed $text c_vg2_vout_pf]] \
        [format %.4f [printed $text v1_drift_uv_per_us]]
} -result {2.000 1.000 3.000 6.000 -0.6667}

test leakage-2 {a run that ends before the last window fails} -body {
    set folder [makeDirectory leakage_b]
    leakage_run $folder
    exec tclsh $script -dir $folder -stop 20e-6
} -returnCodes error -match glob -result {*outside the run*}

test leakage-3 {the stop's time is required} -body {
    exec tclsh $script -dir [makeDirectory leakage_c]
} -returnCodes error -match glob -result {*-stop is missing*}

cleanupTests
