#!/usr/bin/env tclsh
# Scores the mismatch read that benches/readmc.sp left in SIGNOFF_DIR.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::measure
package require gourd::post
package require gourd::score
package require gourd::sequences

set ops $::gourd::sequences::readboth

::gourd::post::run readmc {
    set windows [::gourd::score::windows $table $ops $vdd]
    set want [::gourd::cycles::expected $ops {}]
    set q [::gourd::score::levels $table q $windows $vdd]
    set err [::gourd::score::levels $table err $windows $vdd]
    set margins {}
    foreach item [::gourd::score::sense_differential $table $ops $windows $vdd] {
        lappend margins [lindex $item 1]
    }
    set falls {}
    foreach item [::gourd::score::falls $table $ops $windows $vdd] {
        lappend falls [lindex $item 1]
    }
    set wrong 0
    foreach op $ops bit $want level $q {
        if {[lindex $op 0] eq "R" && $level != $bit} { incr wrong }
    }
    set flags 0
    foreach level $err { incr flags $level }
}

puts [format "dv_sae_mv = %.2f" [expr {1e3 * [::gourd::measure::worst $margins min]}]]
puts [format "err_flags = %d" $flags]
puts [format "wrong_reads = %d" $wrong]
puts [format "fall_ns = %.4f" [expr {1e9 * [::gourd::measure::worst $falls max]}]]
