#!/usr/bin/env tclsh
# Scores the checkerboard run that benches/checkerboard.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::post
package require gourd::score
package require gourd::sequences

set ops $::gourd::sequences::checkerboard

::gourd::post::run checkerboard {
    set result [::gourd::score::checkerboard $table $ops $vdd]
    set windows [::gourd::score::windows $table $ops $vdd]
    set peaks [::gourd::score::wordline_peaks $table $ops $windows]
}

puts [format "correct_pct = %.2f" [dict get $result correct_pct]]
puts [format "err_flags = %d" [dict get $result err_flags]]
puts [format "t_access_ns = %.4f" [dict get $result t_access_ns]]
puts [format "fall_ns = %.4f" [dict get $result fall_ns]]
puts [format "fall_min_ns = %.4f" [dict get $result fall_min_ns]]
set highest 0
dict for {row volts} $peaks {
    puts [format "wl%d_peak_mv = %.1f" $row [expr {1e3 * $volts}]]
    if {$volts > $highest} { set highest $volts }
}
puts [format "wl_unselected_peak_mv = %.1f" [expr {1e3 * $highest}]]
