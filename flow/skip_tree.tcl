# CLOCK NETS
# clk drives the kept gates of ctrl_edges straight, and latch_open closes the
# input latches straight from them. A tree on any of these nets would move the
# edges that the transistor benches measure, so the tree builder skips them all.
set kept_cells [get_cells u_edges/*]
if {[llength $kept_cells] == 0} {
  error "no cells found under u_edges"
}
set skipped {}
foreach net [get_nets -of_objects [get_pins -of_objects $kept_cells]] {
  lappend skipped [get_full_name $net]
}
set skipped [lsort -unique $skipped]
set_cts_config -skip_nets $skipped
puts "tree builder skips [llength $skipped] nets of u_edges"
