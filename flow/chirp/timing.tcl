# timing of the finished chirp layout at one corner

foreach lib $::env(CORNER_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

# The SDC sets the 5% derates, and its port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(CHIRP_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -digits 4 \
  > $::env(REPORT_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 -digits 4 \
  > $::env(REPORT_DIR)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(REPORT_DIR)/electrical.rpt
puts "[llength [get_cells *]] cells"
