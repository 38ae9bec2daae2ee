# Usage: tclsh plot_butterfly.tcl BUTTERFLY.txt OUT.png VDD TITLE
# Draws the read butterfly that the snm bench writes, with gnuplot.

lassign $argv source png vdd title
if {$title eq "" || ![string is double -strict $vdd]} {
    puts stderr "usage: tclsh plot_butterfly.tcl BUTTERFLY.txt OUT.png VDD TITLE"
    exit 2
}

# COLUMNS
set in [open $source]
set names [regexp -all -inline {\S+} [gets $in]]
set rows 0
while {[gets $in line] >= 0} {
    if {[llength [regexp -all -inline {\S+} $line]] != [llength $names]} {
        puts stderr "plot_butterfly: a line of $source has the wrong number of fields"
        exit 1
    }
    incr rows
}
close $in
set wanted {v(xleft.q) v(xleft.qb) v(xright.q) v(xright.qb)}
foreach name $wanted {
    if {[lsearch -exact $names $name] < 0} {
        puts stderr "plot_butterfly: $source has no column $name"
        exit 1
    }
}
if {$rows < 100} {
    puts stderr "plot_butterfly: only $rows points in $source"
    exit 1
}
lassign [lmap name $wanted {expr {[lsearch -exact $names $name] + 1}}] left_q left_qb right_q right_qb

# PLOT
# One half cell drives qb from q, the other q from qb, both with the access device on.
set script [join [list \
    "set terminal png size 560,560 font ',11'" \
    "set output '$png'" \
    "set termoption noenhanced" \
    "set title '$title'" \
    "set xlabel 'q (V)'" \
    "set ylabel 'qb (V)'" \
    "set size square" \
    "set grid" \
    "set key bottom left" \
    "set xrange \[0:$vdd\]" \
    "set yrange \[0:$vdd\]" \
    "plot '$source' every ::1 using $left_q:$left_qb with lines lw 2 title 'qb from q', '$source' every ::1 using $right_q:$right_qb with lines lw 2 title 'q from qb'"] \n]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
