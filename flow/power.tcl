read_liberty $::env(TYP_LIB_FILE)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design diptune_cal

set ::clock_tree_built 1
read_sdc $::env(DIPTUNE_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# every net but the clock toggles 0.1 times per clock cycle, above the flops' mean in a search (about 0.06)
# and far above normal mode, where only the clock runs
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input -activity 0.1 -duty 0.5

report_power > $::env(REPORTS_DIR)/6_power_typ.rpt
