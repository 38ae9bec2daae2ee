include = "signoff/drusram.limits.toml"

[library]
cells = ["bitcell"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__buf_4"
schematic = ""

[[cell]]
name = "sky130_fd_sc_hd__buf_8"
schematic = ""
parasitics = "rc"

[[bench]]
name = "drivers"
deck = "tests/cases/kit_cells/drivers.sp"
