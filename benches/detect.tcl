#!/usr/bin/env tclsh
# Detection of a cell whose bitline falls three times as slowly as a healthy one.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::slicerun
package require gourd::search
package require gourd::score
package require gourd::sequences

# A scale of 3.6 falls 3.1 to 3.7 times the healthy fall at the five
# corners, so the target lies inside the first secant bracket.
set highestScale 3.6
set target 3.0
set falls [dict create]

proc fall_ratio {scale} {
    set result [::gourd::slicerun::trial $scale 0]
    if {![dict get $result correct]} {
        error "detect: the cell at scale [format %.4f $scale] did not read back the 0 written to it"
    }
    dict set ::falls $scale [dict get $result fall]
    if {![info exists ::healthy]} {
        set ::healthy [dict get $result fall]
    }
    puts stderr [format "detect: scale %.4f fall %.4f ns" $scale [expr {1e9 * [dict get $result fall]}]]
    return [expr {[dict get $result fall] / $::healthy}]
}

if {[catch {
    set found [::gourd::search::solve fall_ratio $target 1.0 $highestScale 0.03 7]
    set scale [format %.4f [dict get $found x]]

    # The critical cell starts with 1, so the first write flips it.
    set ops [concat [lrepeat $::gourd::slicerun::warmup {I}] $::gourd::sequences::detect]
    set vectors [dict create clk v(clk) q v(q) err v(err) bl v(bl) blb v(blb) \
        eclk v(xs.eclk) flag_t v(xs.xcolumn.flag_t) flag_c v(xs.xcolumn.flag_c) \
        done_t v(xs.xcolumn.done_t) done_c v(xs.xcolumn.done_c)]
    # The reads are 3x and healthy, far from the trip point's race, so the
    # looser tolerance serves
    set table [::gourd::slicerun::run detect [::gourd::slicerun::deck $ops $scale 10e-9 $vectors detect.data 1 {} 3e-4] detect.data]
    set vdd $::env(SIGNOFF_VDD)
    set windows [::gourd::score::windows $table $ops $vdd]
    set err [::gourd::score::levels $table err $windows $vdd]
    set q [::gourd::score::levels $table q $windows $vdd]
    set want [::gourd::cycles::expected $ops {15 1}]

    set degraded {}
    set healthyReads {}
    set others 0
    set wrong 0
    set leads {}
    set doneLeads {}
    set undone 0
    set times [::gourd::measure::column $table time]
    set n 0
    foreach op $ops window $windows level $err bit $want qLevel $q {
        lassign $op kind row
        if {$kind eq "R"} {
            if {$qLevel != $bit} { incr wrong }
            if {$row == 15} {
                lappend degraded $n
                lassign $window rise fall end
                set side [expr {$bit ? "c" : "t"}]
                set set [::gourd::measure::crossing $times [::gourd::measure::column $table flag_$side] [expr {0.5 * $vdd}] rise $rise $end]
                set done [::gourd::measure::crossing $times [::gourd::measure::column $table done_$side] [expr {0.5 * $vdd}] rise $rise $end]
                set capture [::gourd::measure::crossing $times [::gourd::measure::column $table eclk] [expr {0.5 * $vdd}] fall $rise $end]
                if {$capture eq {}} { error "detect: no capture edge in cycle $n" }
                if {$set ne {}} { lappend leads [expr {$capture - $set}] }
                if {$done ne {} && $done < $capture} {
                    lappend doneLeads [expr {$capture - $done}]
                } else {
                    incr undone
                }
            } else {
                lappend healthyReads $n
            }
        } else {
            incr others $level
        }
        incr n
    }
    set flaggedPct [::gourd::score::flagged $err $degraded $healthyReads]
} message]} {
    puts stderr "detect: $message"
    exit 1
}

puts [format "flagged_pct = %.1f" $flaggedPct]
puts [format "scale = %.4f" $scale]
puts [format "fall_ratio = %.3f" [dict get $found y]]
puts [format "th_ns = %.4f" [expr {1e9 * $healthy}]]
puts [format "err_in_writes_idle = %d" $others]
puts [format "wrong_reads = %d" $wrong]
if {[llength $leads]} {
    puts [format "lead_ns = %.4f" [expr {1e9 * [::gourd::measure::worst $leads min]}]]
}
puts [format "flag_set_reads = %d" [llength $leads]]
# A degraded read whose DONE has not risen by the capture has no lead, and is
# counted apart, so the smallest lead is never taken from the finished reads alone
if {[llength $doneLeads]} {
    puts [format "done_lead_ns = %.4f" [expr {1e9 * [::gourd::measure::worst $doneLeads min]}]]
}
puts [format "done_late_reads = %d" $undone]
