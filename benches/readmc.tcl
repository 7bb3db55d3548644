#!/usr/bin/env tclsh
# Scores the mismatch read that benches/readmc.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::post
package require gourd::score
package require gourd::sequences

::gourd::post::run readmc {
    set result [::gourd::score::reads $table $::gourd::sequences::readboth $vdd]
}

# dv_sae_mv is signed against the data, so a read whose cell flipped is negative
puts [format "dv_sae_mv = %.2f" [expr {1e3 * [dict get $result dv_min]}]]
puts [format "err_flags = %d" [dict get $result err_flags]]
puts [format "wrong_reads = %d" [dict get $result wrong_reads]]
puts [format "fall_ns = %.4f" [expr {1e9 * [dict get $result fall_max]}]]
