#!/usr/bin/env tclsh
# Silent reads: degraded cells read wrong with ERR low.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::slicerun
package require gourd::score

# SCALES
# Fixed scales of the degraded cell's access and pull-down widths. The first
# gives about 2.7 times the corner's healthy fall, the slowest cell that the
# trip-ratio window lets go unflagged, so it must read right whether or not
# ERR rises. The second sits just below the corner's trip point on the
# slice, the slowest cell that the monitor leaves unflagged.
set scales {
    tt      {2.85 1.9}
    ss_cold {2.5 2.3}
    ff_hot  {3.0 1.7}
    sf_hot  {2.95 1.7}
    fs_cold {2.8 2.1}
}
set tclk 10e-9

# SLOWEST UNFLAGGED CELLS
# With the argument 'worst' a mismatch sample reads one of three scales, about
# 2.7, 3.0 and 3.3 times the corner's healthy fall, the last near the worst
# trip ratio of the 30-sample block search at ss_cold. Run outside CI.
set worstScales {
    ss_cold {2.5 2.86 3.15}
    sf_hot  {2.95 3.37 3.75}
}
set worst [expr {[lindex $argv 0] eq "worst"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$worst)} {
    puts stderr "silent: usage: tclsh benches/silent.tcl ?worst?"
    exit 2
}
if {$worst} {
    set scales $worstScales
}

if {[catch {
    set run [::gourd::slicerun::environment]
    set corner [dict get $run corner]
    if {![dict exists $scales $corner]} {
        error "no scales for corner '$corner'"
    }
    set handle [open [dict get $run header] r]
    set mismatch [regexp {_mismatch} [read $handle]]
    close $handle

    # A nominal run writes and reads both values at the 2.7x scale, then reads
    # the healthy row 14 for the corner's own fall. A mismatch sample writes
    # and reads one value at one scale, both chosen by its seed, so that 30
    # samples cover both values at both scales.
    if {$mismatch} {
        if {![info exists ::env(SIGNOFF_SEED)] || ![string is integer -strict $::env(SIGNOFF_SEED)]} {
            error "a mismatch sample needs SIGNOFF_SEED"
        }
        set seed $::env(SIGNOFF_SEED)
        set data [expr {$seed % 2}]
        set choices [dict get $scales $corner]
        set scale [lindex $choices [expr {($seed / 2) % [llength $choices]}]]
        set ops [list [list W 15 $data] {R 15}]
    } elseif {$worst} {
        error "the 'worst' reads are for mismatch samples only"
    } else {
        set data 1
        set scale [lindex [dict get $scales $corner] 0]
        set ops {{W 15 1} {R 15} {W 15 0} {R 15} {R 14}}
    }
    set critical [expr {1 - $data}]

    # The contents of the trial deck are replaced by contents that start the
    # critical cell at the opposite of the first write, so every write flips it
    set vectors [dict create clk v(clk) q v(q) err v(err) bl v(bl) blb v(blb) sae v(xs.sae)]
    # A read is judged on Q and ERR together, so a flag race near the trip
    # point only chooses between two right answers, and reltol 3e-4 serves
    set text [::gourd::slicerun::deck $ops $scale $tclk $vectors silent.data 0 {} 3e-4]
    set found 0
    foreach bit {0 1} {
        set plain [::gourd::slicerun::checkerboard_ic xs xcritical $bit]
        set at [string first $plain $text]
        if {$at >= 0} {
            set text [string replace $text $at [expr {$at + [string length $plain] - 1}] \
                [::gourd::slicerun::checkerboard_ic xs xcritical $critical]]
            set found 1
            break
        }
    }
    if {!$found} {
        error "the trial deck holds no checkerboard contents to replace"
    }
    set table [::gourd::slicerun::run silent $text silent.data]

    set result [::gourd::score::reads $table $ops [dict get $run vdd] {14 1}]
    set unflagged {}
    set falls {}
    set details [dict get $result details]
    if {!$mismatch} {
        lassign [lindex $details end] - - healthyQ healthyErr - healthy
        if {$healthyQ != 1 || $healthyErr} {
            error "the healthy read of row 14 returned $healthyQ with ERR $healthyErr"
        }
        set details [lrange $details 0 end-1]
    }
    foreach item $details {
        lassign $item cycle bit level flag margin fall
        lappend falls $fall
        if {!$flag} { lappend unflagged $margin }
        puts stderr [format "silent: scale %s data %d fall %.4f ns q %d err %d dv %.1f mV" \
            $scale $bit [expr {1e9 * $fall}] $level $flag [expr {1e3 * $margin}]]
    }
} message]} {
    puts stderr "silent: $message"
    exit 1
}

puts [format "silent_reads = %d" [dict get $result silent_reads]]
puts [format "wrong_reads = %d" [dict get $result wrong_reads]]
puts [format "scale = %.2f" $scale]
puts [format "dv_min_mv = %.1f" [expr {1e3 * [::gourd::measure::worst [lmap item $details {lindex $item 4}] min]}]]
if {[llength $unflagged]} {
    puts [format "dv_unflagged_mv = %.1f" [expr {1e3 * [::gourd::measure::worst $unflagged min]}]]
}
puts [format "fall_ns = %.4f" [expr {1e9 * [::gourd::measure::worst $falls max]}]]
if {!$mismatch} {
    puts [format "fall_ratio = %.3f" [expr {[::gourd::measure::worst $falls max] / $healthy}]]
}
if {$mismatch} {
    puts [format "read_data = %d" $data]
}
