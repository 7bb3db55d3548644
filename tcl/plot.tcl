#!/usr/bin/env tclsh
# Plots vectors of a wrdata file as stacked panels through gnuplot:
# tclsh tcl/plot.tcl DATA PNG TITLE FROM_NS TO_NS VECTOR [VECTOR ...]
lappend auto_path [file dirname [file normalize [info script]]]
package require gourd::measure

lassign $argv data png title from to
set vectors [lrange $argv 5 end]
if {$data eq {} || $png eq {} || [llength $vectors] == 0} {
    puts stderr "usage: tclsh tcl/plot.tcl DATA PNG TITLE FROM_NS TO_NS VECTOR \[VECTOR ...\]"
    exit 2
}

set table [::gourd::measure::read_table $data]
set times [::gourd::measure::column $table time]
foreach vector $vectors {
    set values($vector) [::gourd::measure::column $table $vector]
}

# DATA FOR GNUPLOT
set scratch [file rootname $png].dat
set handle [open $scratch w]
foreach time $times index [lsearch -all $times *] {
    set nanoseconds [expr {$time * 1e9}]
    if {$nanoseconds < $from || $nanoseconds > $to} { continue }
    set row [list $nanoseconds]
    foreach vector $vectors { lappend row [lindex $values($vector) $index] }
    puts $handle [join $row " "]
}
close $handle

# STACKED PANELS
set count [llength $vectors]
set height [expr {0.9 / $count}]
set lines {}
lappend lines "set terminal pngcairo size 900,[expr {120 * $count + 80}] font 'sans,9'"
lappend lines "set output '$png'"
lappend lines "set multiplot title '$title'"
lappend lines "set lmargin at screen 0.1"
lappend lines "set rmargin at screen 0.97"
lappend lines "set xrange \[$from:$to\]"
lappend lines "set yrange \[-0.2:1.5\]"
lappend lines "set ytics 0.6"
set column 2
foreach vector $vectors {
    set top [expr {0.95 - ($column - 2) * $height}]
    lappend lines "set tmargin at screen $top"
    lappend lines "set bmargin at screen [expr {$top - $height + 0.01}]"
    if {$column == $count + 1} {
        lappend lines "set xlabel 'time (ns)'"
        lappend lines "set format x '%g'"
    } else {
        lappend lines "unset xlabel"
        lappend lines "set format x ''"
    }
    lappend lines "set ylabel '$vector (V)'"
    lappend lines "plot '$scratch' using 1:$column with lines notitle lw 1.2"
    incr column
}
lappend lines "unset multiplot"
set script [file rootname $png].gp
set handle [open $script w]
puts $handle [join $lines \n]
close $handle
exec gnuplot $script
file delete $scratch $script
