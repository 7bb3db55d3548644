#!/usr/bin/env tclsh
# Scores the slow-clock read that benches/slowclock.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::post
package require gourd::score
package require gourd::sequences

set ops $::gourd::sequences::slowclock

::gourd::post::run slowclock {
    set windows [::gourd::score::windows $table $ops $vdd]
    set q [::gourd::score::levels $table q $windows $vdd]
    set err [::gourd::score::levels $table err $windows $vdd]
    lassign [lindex $windows 1] rise fall end
    set times [::gourd::measure::column $table time]
    set high [::gourd::measure::peak $times [::gourd::measure::column $table blb] $rise $fall min]
    set settled [::gourd::measure::value_at $times [::gourd::measure::column $table blb] [expr {$fall - 0.1e-9}]]
}

puts [format "err_flags = %d" [lindex $err 1]]
puts [format "wrong_reads = %d" [expr {[lindex $q 1] != 0}]]
puts [format "blb_lowest_mv = %.1f" [expr {1e3 * $high}]]
puts [format "blb_at_fall_mv = %.1f" [expr {1e3 * $settled}]]
