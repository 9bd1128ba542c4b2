# Worst setup and hold slack of the routed kulna_seq at one timing corner, with that corner's
# Liberty alone loaded and the routed parasitics; flow/run.tcl runs it in OpenROAD once a corner
# of flow/config.mk after the stock flow. Reads the environment: KULNA_RESULTS (the flow's results
# folder), KULNA_CORNER (the corner's name) and KULNA_LIBERTY (its Liberty file).
foreach name {KULNA_RESULTS KULNA_CORNER KULNA_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts "corners: $name is not set"
        exit 1
    }
}
read_liberty $::env(KULNA_LIBERTY)
read_db [file join $::env(KULNA_RESULTS) 6_final.odb]
read_sdc [file join $::env(KULNA_RESULTS) 6_final.sdc]
read_spef [file join $::env(KULNA_RESULTS) 6_final.spef]
set_propagated_clock [all_clocks]
# sta::worst_slack gives the Liberty's time unit, ns.
puts [format "corner %s setup_ns %.4f hold_ns %.4f" $::env(KULNA_CORNER) [sta::worst_slack -max] [sta::worst_slack -min]]
