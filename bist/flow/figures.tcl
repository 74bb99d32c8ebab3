# Worst slack of the routed controller at each corner, with the flow's own
# extracted parasitics and the project's SDC (derate included)
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)

foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

foreach corner {slow fast} {
    puts "bist_report setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "bist_report hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "bist_report end"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
