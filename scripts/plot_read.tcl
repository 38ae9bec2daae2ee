# Usage: tclsh plot_read.tcl TIMING.txt OUT.png FROM_NS TO_NS TITLE
# Draws one read from the timing bench's wrdata file with gnuplot.

lassign $argv source png from to title
if {$title eq ""} {
    puts stderr "usage: tclsh plot_read.tcl TIMING.txt OUT.png FROM_NS TO_NS TITLE"
    exit 2
}

# name, label, colour and panel (1 for the edges, 2 for the data lines)
set traces {
    clk          clk                     1 1
    xdut.lwl0_15 "local word line"       2 1
    xdut.sae     "sae"                   4 1
    dout0        "dout0"                 7 1
    xdut.dl0     "dl0"                   3 2
    xdut.dlb0    "dlb0"                  6 2
}

# COLUMNS
set in [open $source]
set names [regexp -all -inline {\S+} [gets $in]]
set columns {}
foreach {name label colour panel} $traces {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        puts stderr "plot_read: $source has no column $name"
        exit 1
    }
    lappend columns $index
}

# WINDOW
set data [file rootname $png].dat
set out [open $data w]
set rows 0
while {[gets $in line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names]} {
        puts stderr "plot_read: a line of $source has [llength $fields] fields, not [llength $names]"
        exit 1
    }
    set t [expr {[lindex $fields 0] * 1e9}]
    if {$t < $from || $t > $to} continue
    set row [format %.4f $t]
    foreach index $columns {
        append row " " [lindex $fields $index]
    }
    puts $out $row
    incr rows
}
close $in
close $out
if {$rows < 10} {
    puts stderr "plot_read: only $rows points between $from and $to ns"
    exit 1
}

# PLOT
set plots {1 {} 2 {}}
set k 2
foreach {name label colour panel} $traces {
    dict lappend plots $panel "'$data' using 1:$k with lines lw 2 linecolor $colour title '$label'"
    incr k
}
set script [join [list \
    "set terminal png size 900,640 font ',11'" \
    "set output '$png'" \
    "set termoption noenhanced" \
    "set multiplot layout 2,1 title '$title'" \
    "set ylabel 'volts'" \
    "set key outside right" \
    "set lmargin at screen 0.08" \
    "set rmargin at screen 0.80" \
    "set grid" \
    "set xrange \[$from:$to\]" \
    "plot [join [dict get $plots 1] {, }]" \
    "set xlabel 'time (ns)'" \
    "plot [join [dict get $plots 2] {, }]" \
    "unset multiplot"] \n]
set gnuplot [open "|gnuplot" w]
puts $gnuplot $script
close $gnuplot
file delete $data
