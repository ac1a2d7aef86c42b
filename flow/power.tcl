# ============================================================================
# power.tcl    Power of the routed logic at the typical corner
# ============================================================================

# Run through the ORFS Makefile's run target, which exports the platform's
# library lists and the run's folders.

foreach library $::env(TC_NLDM_LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# The SDC times fb at the band search's fastest rate. In lock it runs at the
# reference rate, which is the state that the power is asked for.
create_clock -name fb -period 4000 [get_ports fb]

# The replica's counter runs through the whole lock, at about 1 GHz for
# 7.75 GHz through the prescaler of 8.
create_clock -name rep -period 1000 [get_ports rep_clk]
set_propagated_clock [all_clocks]

# Vectorless, 0.1 transitions a cycle on every data input, with reset
# released and standby low.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports rst_n]   -activity 0 -duty 1
set_power_activity -input_ports [get_ports standby] -activity 0 -duty 0

report_power -digits 5 > $::env(REPORTS_DIR)/6_typical_power.rpt
report_clock_properties >> $::env(REPORTS_DIR)/6_typical_power.rpt
