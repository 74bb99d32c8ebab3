# Repair setup and hold once the clock tree exists, with the project's SDC
# read again (the flow has dropped SDC_FILE by this step).
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
