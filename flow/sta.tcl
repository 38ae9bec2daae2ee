# CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# TIMING
set out $::env(FLOW_OUT)
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    report_checks -path_delay $delay -scenes $corner -format end \
      -group_path_count 1000 -digits 4 > $out/${corner}_${check}.rpt
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew capacitance} -digits 4 > $out/${corner}_${check}_path.rpt
  }
}

# INSTANCES
set fh [open $out/instances.txt w]
foreach inst [[ord::get_db_block] getInsts] {
  puts $fh "[$inst getName] [[$inst getMaster] getName]"
}
close $fh
