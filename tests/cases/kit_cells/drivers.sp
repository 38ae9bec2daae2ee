* kit_cells test deck: three buffers, of which only buf_2 is extracted in partial.toml
xa in 0 0 vdd vdd a sky130_fd_sc_hd__buf_2
xb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_4
xc b 0 0 vdd vdd c sky130_fd_sc_hd__buf_8
.end
