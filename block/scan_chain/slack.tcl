# Worst setup and hold slack of the routed block at each corner, with the flow's extracted parasitics
# openroad -exit slack.tcl, with RESULTS, REPOSITORY and PLATFORM_DIR in the environment
set results $::env(RESULTS)
set repository $::env(REPOSITORY)
set platform $::env(PLATFORM_DIR)

define_corners typ slow
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner typ $repository/lib/sg13seq_typ_1p20V_25C.lib
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner slow $repository/lib/sg13seq_slow_1p08V_125C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {typ slow} {
  foreach {check delay} {setup max hold min} {
    set seconds [sta::worst_slack_scene [sta::find_scene $corner] $delay]
    puts "slack $corner $check [format %.4f [expr {$seconds * 1e9}]] ns"
  }
}

# the worst hold path at the typical corner, for its hand calculation
report_checks -path_delay min -scenes typ -format full_clock_expanded -fields {slew capacitance input_pin} -digits 4
