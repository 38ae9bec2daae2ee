# TYPICAL CORNER
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(REGFILE_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ACTIVITY
# From the Icarus run of the routed netlist, 20 cycles from time 0
read_vcd -scope regfile_tb/dut $::env(REGFILE_VCD)

report_power -digits 6 > $::env(REGFILE_OUT)/power.rpt
