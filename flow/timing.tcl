# =====================================================================
#  timing.tcl -- worst slack of the routed logic per corner
# =====================================================================

set results $::env(FLOW_RESULTS)

# both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# routed design
read_db  $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# slack per corner
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    puts [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}

# worst paths, for the log
report_checks -path_delay max -corner slow -group_path_count 20 -endpoint_path_count 1 -format end
report_checks -path_delay min -corner fast -group_path_count 20 -endpoint_path_count 1 -format end
report_checks -path_delay max -corner slow -fields {cap slew} -format full_clock_expanded
report_cell_usage -verbose
