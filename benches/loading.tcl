#!/usr/bin/env tclsh
# Scores the loading run that benches/loading.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::score
package require gourd::sequences

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "loading: $name is not set"
        exit 1
    }
}
set vdd $::env(SIGNOFF_VDD)
set ops $::gourd::sequences::readboth

if {[catch {
    set table [::gourd::measure::read_table [file join $::env(SIGNOFF_DIR) loading.data]]
    set windows [::gourd::score::windows $table $ops $vdd]
    set result [::gourd::score::loading $table $ops $windows $vdd]
} message]} {
    puts stderr "loading: $message"
    exit 1
}

puts [format "increase_pct = %.3f" [dict get $result increase_pct]]
puts [format "plain_pct = %.3f" [dict get $result plain_pct]]
puts [format "lost_mv = %.2f" [dict get $result lost_mv]]
