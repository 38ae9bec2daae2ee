# KEPT CELLS
# Every cell of ctrl_edges and every net on its pins is dont_touch, so that no
# step resizes, removes or buffers them. Their delays set the edge order.
set kept_cells [get_cells u_edges/*]
if {[llength $kept_cells] == 0} {
  error "no cells found under u_edges"
}
set_dont_touch $kept_cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $kept_cells]]
puts "dont_touch: [llength $kept_cells] cells of u_edges and their nets"
