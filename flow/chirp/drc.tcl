# the router's own DRC on the finished layout, fill cells included
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(REPORT_DIR)/drc.rpt
