#!/usr/bin/env tclsh
# Scores the loading run that benches/loading.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::post
package require gourd::score
package require gourd::sequences

set ops $::gourd::sequences::readboth

::gourd::post::run loading {
    set windows [::gourd::score::windows $table $ops $vdd]
    set result [::gourd::score::loading $table $ops $windows $vdd]
}

puts [format "increase_pct = %.3f" [dict get $result increase_pct]]
puts [format "plain_pct = %.3f" [dict get $result plain_pct]]
puts [format "lost_mv = %.2f" [dict get $result lost_mv]]
