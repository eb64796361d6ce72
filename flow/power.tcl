read_liberty $::env(TYP_LIB_FILE)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design diptune_cal

set ::clock_tree_built 1
read_sdc $::env(DIPTUNE_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# The activity is that of normal mode after a calibration, dumped from the RTL by the logic bench's
# testbench at typ. Only the ports and the clock gate's pins carry the RTL's names in the routed
# netlist, so those are annotated and OpenSTA propagates the rest through the netlist.
read_vcd -scope tb_logic/dut $::env(ACTIVITY_VCD)

# annotation
report_activity_annotation -report_annotated
foreach port [get_ports *] {
  puts "port [get_full_name $port]"
}

report_power > $::env(POWER_REPORT)
