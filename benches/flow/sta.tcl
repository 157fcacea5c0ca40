#----------------------------------------------------------------------------------------------
# sta.tcl: worst slack of the routed tmode at one Liberty corner
#----------------------------------------------------------------------------------------------
# Run by flow.tcl as `openroad -no_init -exit sta.tcl`, once for each corner, so that one
# corner is loaded at a time. Reads the routed database, its SDC and extracted parasitics
# (WIGDEC_ODB, WIGDEC_SDC, WIGDEC_SPEF) and the corner's Liberty (WIGDEC_LIB), applies the 5 %
# derate, and prints "wigdec setup_slack = X", "wigdec hold_slack = X" (ns) and the antenna
# check's own count line.
foreach v {WIGDEC_ODB WIGDEC_SDC WIGDEC_SPEF WIGDEC_LIB} {
    if {![info exists ::env($v)] || ![file exists $::env($v)]} { puts "wigdec error: $v is not a file"; exit 1 }
}
read_liberty $::env(WIGDEC_LIB)
read_db $::env(WIGDEC_ODB)
read_sdc $::env(WIGDEC_SDC)
read_spef $::env(WIGDEC_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "wigdec setup_slack = [format %.4f [worst_slack -max]]"
puts "wigdec hold_slack = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
check_antennas
