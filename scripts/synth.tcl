yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

read_liberty -lib $lib
read_slang rtl/sram_ctrl.sv rtl/ctrl_edges.sv --top sram_ctrl --keep-hierarchy
hierarchy -check -top sram_ctrl

synth -top sram_ctrl
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge

# constants and plain net aliases become kit cells, so that the netlist is all devices
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
splitnets -ports -format _
opt_clean -purge

stat -liberty $lib
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out
