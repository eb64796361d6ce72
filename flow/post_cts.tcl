# SDC_FILE is erased by this stage, so the constraints come under their own name
set ::clock_tree_built 1
read_sdc $::env(DIPTUNE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
