# Usage: tclsh plot_histogram.tcl RUN BENCH CORNER FIGURE COUNT BIN OUT.png TITLE
# Draws the histogram of a mismatch run's samples with gnuplot. RUN is the --out
# folder of a signoff sim with --samples COUNT, as for mismatch_stats.tcl.

source [file join [file dirname [info script]] mismatch_stats.tcl]

lassign $argv run bench corner figure count bin png title
if {$title eq "" || ![string is integer -strict $count] || ![string is double -strict $bin] || $bin <= 0} {
    puts stderr "usage: tclsh plot_histogram.tcl RUN BENCH CORNER FIGURE COUNT BIN OUT.png TITLE"
    exit 2
}

if {[catch {read_samples $run $bench $corner $figure} samples]} {
    puts stderr "plot_histogram: $samples"
    exit 1
}
if {[llength $samples] != $count} {
    puts stderr "plot_histogram: [llength $samples] samples under $run, not $count"
    exit 1
}
set stats [sample_statistics $samples]

# BINS
set bins {}
foreach sample $samples {
    set key [expr {int(floor([lindex $sample 1] / $bin))}]
    dict incr bins $key
}
set data [file rootname $png].dat
set out [open $data w]
foreach key [lsort -integer [dict keys $bins]] {
    puts $out "[expr {($key + 0.5) * $bin}] [dict get $bins $key]"
}
close $out

# PLOT
set label [format "mean %.2f, sigma %.2f, %d samples" [dict get $stats mean] [dict get $stats sigma] $count]
set script [join [list \
    "set terminal png size 700,440 font ',11'" \
    "set output '$png'" \
    "set termoption noenhanced" \
    "set title '$title'" \
    "set xlabel '$figure'" \
    "set ylabel 'samples'" \
    "set grid ytics" \
    "set style fill solid 0.6 border -1" \
    "set boxwidth [expr {0.9 * $bin}]" \
    "plot '$data' using 1:2 with boxes linecolor 3 title '$label'"] \n]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
file delete $data
