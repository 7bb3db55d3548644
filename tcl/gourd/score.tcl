package provide gourd::score 1.0
package require gourd::measure
package require gourd::cycles

namespace eval ::gourd::score {
    namespace export windows levels access falls wordline_peaks checkerboard flagged err_term
    namespace export sense_differential reads
}

# CYCLE WINDOWS

# One {rise fall end} triple a cycle: CLK's rising and falling 50% points and
# the next rising edge. A run must hold every cycle of ops and the rising
# edge after the last one.
proc ::gourd::score::windows {table ops vdd} {
    set times [::gourd::measure::column $table time]
    set clock [::gourd::measure::column $table clk]
    set pairs [::gourd::cycles::edges $times $clock $vdd]
    set count [llength $ops]
    if {[llength $pairs] < $count} {
        error "score: the run holds [llength $pairs] clock cycles, [expr {$count + 1}] needed"
    }
    if {[llength $pairs] > $count} {
        set last [lindex $pairs $count 0]
    } else {
        set last [::gourd::measure::crossing $times $clock [expr {0.5 * $vdd}] rise [lindex $pairs end 1]]
    }
    if {$last eq {}} {
        error "score: the run stops before the rising edge after its last cycle"
    }
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $pairs $n] rise fall
        set end [expr {$n + 1 < $count ? [lindex $pairs [expr {$n + 1}] 0] : $last}]
        lappend result [list $rise $fall $end]
    }
    return $result
}

# Logic level of a vector 50 ps before each cycle's end, as 0 or 1.
proc ::gourd::score::levels {table name windows vdd} {
    set times [::gourd::measure::column $table time]
    set values [::gourd::measure::column $table $name]
    set result {}
    foreach window $windows {
        set sample [expr {[lindex $window 2] - 50e-12}]
        set value [::gourd::measure::value_at $times $values $sample]
        lappend result [expr {$value > 0.5 * $vdd ? 1 : 0}]
    }
    return $result
}

# ACCESS

# CLK rise to Q at 50% for every read that toggles Q to the right value.
# Q's level before the read is sampled at the read's rising edge. A read
# that should toggle Q but does not is a wrong bit, scored elsewhere, and
# gives no access time. Returns a list of {cycle seconds}.
proc ::gourd::score::access {table ops windows vdd} {
    set times [::gourd::measure::column $table time]
    set q [::gourd::measure::column $table q]
    set want [::gourd::cycles::expected $ops {}]
    set half [expr {0.5 * $vdd}]
    set result {}
    set n 0
    foreach op $ops window $windows bit $want {
        if {[lindex $op 0] eq "R"} {
            lassign $window rise fall end
            set before [expr {[::gourd::measure::value_at $times $q $rise] > $half ? 1 : 0}]
            if {$bit != $before} {
                set direction [expr {$bit ? "rise" : "fall"}]
                set at [::gourd::measure::crossing $times $q $half $direction $rise $end]
                if {$at ne {}} {
                    lappend result [list $n [expr {$at - $rise}]]
                }
            }
        }
        incr n
    }
    return $result
}

# 80% to 30% fall of the bitline that discharges in each read: BL for a 0,
# BLB for a 1. Returns a list of {cycle seconds}.
proc ::gourd::score::falls {table ops windows vdd} {
    set times [::gourd::measure::column $table time]
    set bl [::gourd::measure::column $table bl]
    set blb [::gourd::measure::column $table blb]
    set want [::gourd::cycles::expected $ops {}]
    set result {}
    set n 0
    foreach op $ops window $windows bit $want {
        if {[lindex $op 0] eq "R"} {
            lassign $window rise fall end
            set line [expr {$bit ? $blb : $bl}]
            lappend result [list $n [::gourd::measure::fall_time $times $line $vdd $rise $fall]]
        }
        incr n
    }
    return $result
}

# Peak of each wordline over the cycles in which it is not addressed.
# Returns a dict row -> volts.
proc ::gourd::score::wordline_peaks {table ops windows} {
    set times [::gourd::measure::column $table time]
    set result [dict create]
    for {set row 0} {$row < 16} {incr row} {
        set values [::gourd::measure::column $table wl$row]
        set best {}
        foreach op $ops window $windows {
            if {[lindex $op 0] in {W R} && [lindex $op 1] == $row} { continue }
            lassign $window rise fall end
            set high [::gourd::measure::peak $times $values $rise $end max]
            if {$best eq {} || $high > $best} { set best $high }
        }
        if {$best ne {}} { dict set result $row $best }
    }
    return $result
}

# CHECKERBOARD

# Scores a run: each read is one bit, right when Q at the end of its cycle
# equals the data last written to the row, and each write or idle cycle in
# which Q crosses 50% counts as one wrong bit. ERR is counted in every cycle.
proc ::gourd::score::checkerboard {table ops vdd} {
    set windows [windows $table $ops $vdd]
    set want [::gourd::cycles::expected $ops {}]
    set q [levels $table q $windows $vdd]
    set err [levels $table err $windows $vdd]
    set times [::gourd::measure::column $table time]
    set qWave [::gourd::measure::column $table q]

    set checked 0
    set right 0
    set n 0
    foreach op $ops bit $want level $q window $windows {
        incr checked
        if {[lindex $op 0] eq "R"} {
            if {$level == $bit} { incr right }
        } else {
            lassign $window rise fall end
            set up [::gourd::measure::crossing $times $qWave [expr {0.5 * $vdd}] rise $rise $end]
            set down [::gourd::measure::crossing $times $qWave [expr {0.5 * $vdd}] fall $rise $end]
            if {$up eq {} && $down eq {}} { incr right }
        }
        incr n
    }

    set flags 0
    foreach level $err { incr flags $level }

    set accessList {}
    foreach item [access $table $ops $windows $vdd] { lappend accessList [lindex $item 1] }
    if {[llength $accessList] == 0} {
        error "score: no read toggled Q, so no access time was measured"
    }
    set fallList {}
    foreach item [falls $table $ops $windows $vdd] { lappend fallList [lindex $item 1] }

    return [dict create \
        correct_pct [expr {100.0 * $right / $checked}] \
        err_flags $flags \
        t_access_ns [expr {1e9 * [::gourd::measure::worst $accessList max]}] \
        fall_ns [expr {1e9 * [::gourd::measure::worst $fallList max]}] \
        fall_min_ns [expr {1e9 * [::gourd::measure::worst $fallList min]}] \
        reads [llength $fallList]]
}

# DETECTION

# A degraded read counts as flagged only when ERR is high after its own
# falling edge and low after the falling edge of the next healthy read.
# degraded and healthy are lists of cycle numbers; err holds one level a
# cycle, sampled before the next rising edge.
proc ::gourd::score::flagged {err degraded healthy} {
    if {[llength $degraded] == 0} {
        error "score: no degraded read to score"
    }
    set count 0
    foreach cycle $degraded {
        if {$cycle < 0 || $cycle >= [llength $err]} {
            error "score: degraded cycle $cycle lies outside the run"
        }
        set next {}
        foreach candidate [lsort -integer $healthy] {
            if {$candidate > $cycle} { set next $candidate; break }
        }
        if {$next eq {}} {
            error "score: degraded read in cycle $cycle has no healthy read after it"
        }
        if {$next >= [llength $err]} {
            error "score: healthy cycle $next lies outside the run"
        }
        foreach scored [list $cycle $next] {
            if {[lindex $err $scored] ni {0 1}} {
                error "score: ERR level '[lindex $err $scored]' in cycle $scored is not 0 or 1"
            }
        }
        if {[lindex $err $cycle] == 1 && [lindex $err $next] == 0} {
            incr count
        }
    }
    return [expr {100.0 * $count / [llength $degraded]}]
}

# ERROR TERM

# Which term of the error condition holds at the capture, from the levels of
# FLAG_T, FLAG_C, DONE_T and DONE_C there (each 0 or 1): flag when either
# flag is set, done when the two DONEs agree (no monitor or both finished),
# and none when neither term holds.
proc ::gourd::score::err_term {flagT flagC doneT doneC} {
    foreach level [list $flagT $flagC $doneT $doneC] {
        if {$level ni {0 1}} {
            error "score: monitor level '$level' is not 0 or 1"
        }
    }
    if {$flagT || $flagC} {
        return flag
    }
    if {$doneT == $doneC} {
        return done
    }
    return none
}

# SENSING

# Bitline differential at SAE's 50% rise in every read, signed by the data
# expected: BL - BLB for a 1 and BLB - BL for a 0, so it is positive when
# the right bitline fell and negative when the cell flipped or the wrong side
# discharged. SAE that does not fire in a read, or a differential that is
# not a finite number, is an error. Names default to sae, bl, blb, and start
# is the known contents before the run, as for cycles::expected.
# Returns a list of {cycle volts time}.
proc ::gourd::score::sense_differential {table ops windows vdd {sae sae} {bl bl} {blb blb} {start {}}} {
    set times [::gourd::measure::column $table time]
    set enable [::gourd::measure::column $table $sae]
    set true [::gourd::measure::column $table $bl]
    set complement [::gourd::measure::column $table $blb]
    set want [::gourd::cycles::expected $ops $start]
    set result {}
    set n 0
    foreach op $ops window $windows bit $want {
        if {[lindex $op 0] eq "R"} {
            lassign $window rise fall end
            set at [::gourd::measure::crossing $times $enable [expr {0.5 * $vdd}] rise $rise $end]
            if {$at eq {}} {
                error "score: SAE never fired in the read of cycle $n"
            }
            set difference [expr {[::gourd::measure::value_at $times $true $at]
                - [::gourd::measure::value_at $times $complement $at]}]
            if {![string is double -strict $difference] || $difference != $difference
                    || abs($difference) > 1e3} {
                error "score: the differential in the read of cycle $n is '$difference', not a number"
            }
            if {!$bit} {
                set difference [expr {-$difference}]
            }
            lappend result [list $n $difference $at]
        }
        incr n
    }
    return $result
}

# READS UNDER TEST

# Scores every read of a run: Q at the end of its cycle against the data
# last written, ERR after its falling edge, the signed differential at SAE
# and the fall of the bitline that should have discharged. A silent read
# returns wrong data with ERR low. start gives the rows that hold known data
# before the run (a dict row -> bit). Returns a dict: reads, wrong_reads,
# silent_reads, err_flags (ERR in any cycle), dv_min (volts, the smallest
# signed differential), fall_max (seconds, of the bitline that fell) and
# details, one {cycle data q err volts seconds} a read.
proc ::gourd::score::reads {table ops vdd {start {}}} {
    set windows [windows $table $ops $vdd]
    set want [::gourd::cycles::expected $ops $start]
    set q [levels $table q $windows $vdd]
    set err [levels $table err $windows $vdd]
    set reads 0
    set wrong 0
    set silent 0
    set flags 0
    set details {}
    set margins {}
    set sensed [sense_differential $table $ops $windows $vdd sae bl blb $start]
    set n 0
    foreach op $ops bit $want level $q flag $err {
        incr flags $flag
        if {[lindex $op 0] eq "R"} {
            incr reads
            if {$level != $bit} {
                incr wrong
                if {!$flag} { incr silent }
            }
            set margin [lindex $sensed [expr {$reads - 1}] 1]
            lappend margins $margin
            lappend details [list $n $bit $level $flag $margin]
        }
        incr n
    }
    # the fall is measured on the bitline that is lower at the falling
    # edge, so a read whose cell flipped is scored, not lost
    set times [::gourd::measure::column $table time]
    set bl [::gourd::measure::column $table bl]
    set blb [::gourd::measure::column $table blb]
    set fallList {}
    foreach op $ops window $windows {
        if {[lindex $op 0] ne "R"} { continue }
        lassign $window rise fall end
        set line [expr {[::gourd::measure::value_at $times $bl $fall]
            < [::gourd::measure::value_at $times $blb $fall] ? $bl : $blb}]
        lappend fallList [::gourd::measure::fall_time $times $line $vdd $rise $fall]
    }
    return [dict create reads $reads wrong_reads $wrong silent_reads $silent err_flags $flags \
        dv_min [::gourd::measure::worst $margins min] \
        fall_max [::gourd::measure::worst $fallList max] \
        details [lmap item $details fall $fallList {linsert $item end $fall}]]
}

# LOADING

# Access at equal sensing margin. Run a has no monitors on its bitlines, run
# b has them; vectors carry the suffixes _a and _b. For each read, b's
# access is CLK to the moment its differential reaches a's differential at
# SAE, plus b's own SAE to Q. Reads that toggle Q in neither run are
# passed over. Returns a dict of the worst read: increase_pct
# (equal margin), plain_pct (CLK to Q), lost_mv (differential lost at SAE).
proc ::gourd::score::loading {table ops windows vdd} {
    set times [::gourd::measure::column $table time]
    set half [expr {0.5 * $vdd}]
    set senseA [sense_differential $table $ops $windows $vdd sae_a bl_a blb_a]
    set senseB [sense_differential $table $ops $windows $vdd sae_b bl_b blb_b]
    set difference [lmap a [::gourd::measure::column $table bl_b] b [::gourd::measure::column $table blb_b] {expr {abs($a - $b)}}]
    set want [::gourd::cycles::expected $ops {}]
    set increases {}
    set plains {}
    set losses {}
    foreach a $senseA b $senseB {
        lassign $a n marginA saeA
        lassign $b - marginB saeB
        lassign [lindex $windows $n] rise fall end
        set direction [expr {[lindex $want $n] ? "rise" : "fall"}]
        foreach run {a b} {
            set q($run) [::gourd::measure::crossing $times [::gourd::measure::column $table q_$run] $half $direction $rise $end]
        }
        if {$q(a) eq {} && $q(b) eq {}} {
            continue
        }
        if {$q(a) eq {} || $q(b) eq {}} {
            error "score: Q toggled in one run only in the read of cycle $n"
        }
        set reach [::gourd::measure::crossing $times $difference $marginA rise $rise $end]
        if {$reach eq {}} {
            error "score: the loaded bitlines never reached [format %.3f $marginA] V in cycle $n"
        }
        set accessA [expr {$q(a) - $rise}]
        set accessB [expr {$reach - $rise + $q(b) - $saeB}]
        lappend increases [expr {100.0 * ($accessB - $accessA) / $accessA}]
        lappend plains [expr {100.0 * ($q(b) - $q(a)) / $accessA}]
        lappend losses [expr {1e3 * ($marginA - $marginB)}]
    }
    if {[llength $increases] == 0} {
        error "score: no read toggled Q in either run"
    }
    return [dict create \
        increase_pct [::gourd::measure::worst $increases max] \
        plain_pct [::gourd::measure::worst $plains max] \
        lost_mv [::gourd::measure::worst $losses max]]
}
