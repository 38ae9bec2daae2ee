# Usage: tclsh plot_access.tcl RUN OUT.png TITLE
# Draws read access against corner from a signoff run folder (RUN/spec/BENCH/CORNER/):
# the timing bench's whole macro, the model bench's short transistor read and its model.

set corners {tt ss_cold ff_hot nfast_hot nslow_cold}

# Returns the value printed as 'name = number' in a log, which must appear once.
proc figure {path name} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "$path: [expr {[llength $values] / 2}] lines of $name, expected 1"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$path: cannot read $name = $value"
    }
    return $value
}

proc access_table {run corners} {
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner \
            [figure [file join $run spec timing $corner post.log] access_ns] \
            [figure [file join $run spec model $corner command.log] transistor_access_ns] \
            [figure [file join $run spec model $corner command.log] access_ns]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run png title
    if {$title eq ""} {
        puts stderr "usage: tclsh plot_access.tcl RUN OUT.png TITLE"
        exit 2
    }
    if {[catch {access_table $run $corners} rows]} {
        puts stderr "plot_access: $rows"
        exit 1
    }

    set data [file rootname $png].dat
    set out [open $data w]
    set k 0
    foreach row $rows {
        puts $out "$k [join $row { }]"
        incr k
    }
    close $out

    set script [join [list \
        "set terminal png size 700,440 font ',11'" \
        "set output '$png'" \
        "set termoption noenhanced" \
        "set title '$title'" \
        "set ylabel 'clk to dout at 50% (ns)'" \
        "set yrange \[0:4.5\]" \
        "set xrange \[-0.6:4.6\]" \
        "set grid ytics" \
        "set key bottom right" \
        "set arrow from -0.6,4 to 4.6,4 nohead dashtype 2 linecolor rgb 'red'" \
        "set label 'limit 4.0 ns' at 3.6,4.15" \
        "plot '$data' using (\$1-0.2):3:xtic(2) with points pointtype 7 pointsize 1.4 title 'whole macro, transistors', '$data' using 1:4 with points pointtype 5 pointsize 1.2 title 'short read, transistors', '$data' using (\$1+0.2):5 with points pointtype 9 pointsize 1.4 title 'behavioural model'"] \n]
    set gnuplot [open "|gnuplot" w]
    puts $gnuplot $script
    close $gnuplot
    file delete $data
}
