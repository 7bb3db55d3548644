source [file join [file dirname [info script]] common.tcl]

# A run of up to five cycles on a 10 ns clock with rising edges every 10 ns
# from 5 ns: write 0 to row 15, read it, write 1, read it, idle. Q starts at 1 and falls 1.2 ns
# after the read's rising edge; BL falls in the read with an 80% to 30% fall
# of 0.4 ns, and BLB likewise in the second read. Options change one waveform at a time.
proc synthetic_run {args} {
    set options [dict merge {qAt 16.2e-9 qStart 1.2 qEnd 0 qLate {} glitch 0 err {} blRamp 0.8e-9 bump 0.05} $args]
    set step 10e-12
    set stop 62e-9
    set clock {{0 0}}
    foreach rise {5e-9 15e-9 25e-9 35e-9 45e-9 55e-9} {
        set fall [expr {$rise + 5e-9}]
        lappend clock [list $rise 0] [list [expr {$rise + 0.1e-9}] 1.2] [list $fall 1.2] [list [expr {$fall + 0.1e-9}] 0]
    }
    lassign [pwl_samples $clock $step $stop] times clk
    set qAt [dict get $options qAt]
    set qCorners [list [list 0 [dict get $options qStart]] [list $qAt [dict get $options qStart]] [list [expr {$qAt + 0.1e-9}] [dict get $options qEnd]]]
    if {[dict get $options qLate] ne {}} {
        lassign [dict get $options qLate] lateAt lateLevel
        lappend qCorners [list $lateAt [dict get $options qEnd]] [list [expr {$lateAt + 0.1e-9}] $lateLevel]
    }
    if {[dict get $options glitch]} {
        lappend qCorners {28e-9 0} {28.1e-9 1.2} {29e-9 1.2} {29.1e-9 0}
    }
    lassign [pwl_samples $qCorners $step $stop] - q
    set errCorners {{0 0}}
    foreach level [dict get $options err] at {10.5e-9 20.5e-9 30.5e-9} {
        if {$level eq {}} { continue }
        lappend errCorners [list $at [lindex $errCorners end 1]] [list [expr {$at + 0.1e-9}] [expr {$level ? 1.2 : 0}]]
    }
    lassign [pwl_samples $errCorners $step $stop] - err
    set ramp [dict get $options blRamp]
    lassign [pwl_samples [list {0 1.2} {15.6e-9 1.2} [list [expr {15.6e-9 + $ramp}] 0] {20.5e-9 0} {21e-9 1.2}] $step $stop] - bl
    lassign [pwl_samples [list {0 1.2} {35.6e-9 1.2} [list [expr {35.6e-9 + $ramp}] 0] {40.5e-9 0} {41e-9 1.2}] $step $stop] - blb
    set table [dict create time $times clk $clk q $q err $err bl $bl blb $blb]
    set bump [dict get $options bump]
    for {set row 0} {$row < 16} {incr row} {
        if {$row == 15} {
            lassign [pwl_samples {{0 0} {5.5e-9 0} {5.6e-9 1.2} {10.2e-9 1.2} {10.3e-9 0} {15.5e-9 0} {15.6e-9 1.2} {20.2e-9 1.2} {20.3e-9 0}} $step $stop] - wave
        } elseif {$row == 3} {
            lassign [pwl_samples [list {0 0} {26e-9 0} [list 26.5e-9 $bump] {27e-9 0}] $step $stop] - wave
        } else {
            lassign [pwl_samples {{0 0}} $step $stop] - wave
        }
        dict set table wl$row $wave
    }
    return $table
}

set ops {{W 15 0} {R 15} {I}}

# CHECKERBOARD

test checkerboard-clean "a clean run scores 100% with its access and fall" -body {
    set result [::gourd::score::checkerboard [synthetic_run] $ops 1.2]
    list [format %.1f [dict get $result correct_pct]] [dict get $result err_flags] \
        [format %.3f [dict get $result t_access_ns]] [format %.3f [dict get $result fall_ns]]
} -result {100.0 0 1.200 0.400}

test checkerboard-slow-fall "a bitline twice as slow gives twice the fall" -body {
    set result [::gourd::score::checkerboard [synthetic_run blRamp 1.6e-9] $ops 1.2]
    format %.3f [dict get $result fall_ns]
} -result 0.800

test checkerboard-wrong-data "a read that misses its toggle is a wrong bit and gives no access" -body {
    # the second read should raise Q to 1 but Q stays low
    set result [::gourd::score::checkerboard [synthetic_run] {{W 15 0} {R 15} {W 15 1} {R 15} {I}} 1.2]
    list [format %.1f [dict get $result correct_pct]] [format %.3f [dict get $result t_access_ns]]
} -result {80.0 1.200}

test checkerboard-worst-access "the slower of two toggling reads is taken, in either order" -body {
    set ops2 {{W 15 0} {R 15} {W 15 1} {R 15} {I}}
    set early [::gourd::score::checkerboard [synthetic_run qAt 17.2e-9 qLate {36.0e-9 1.2}] $ops2 1.2]
    set late [::gourd::score::checkerboard [synthetic_run qAt 15.9e-9 qLate {37.5e-9 1.2}] $ops2 1.2]
    list [format %.3f [dict get $early t_access_ns]] [format %.3f [dict get $late t_access_ns]]
} -result {2.200 2.500}

test checkerboard-no-toggle "a run in which no read toggles Q has no access time" -body {
    ::gourd::score::checkerboard [synthetic_run qStart 0 qEnd 0] $ops 1.2
} -returnCodes error -match glob -result {*no read toggled Q*}

test checkerboard-hold "a Q glitch in the idle cycle counts as a wrong bit" -body {
    set result [::gourd::score::checkerboard [synthetic_run glitch 1] $ops 1.2]
    format %.2f [dict get $result correct_pct]
} -result 66.67

test checkerboard-err "ERR high after a falling edge is counted" -body {
    set result [::gourd::score::checkerboard [synthetic_run err {0 1 0}] $ops 1.2]
    dict get $result err_flags
} -result 1

test checkerboard-swapped-edge "Q that rises where it should fall is a wrong bit, never an access" -body {
    ::gourd::score::checkerboard [synthetic_run qStart 0 qEnd 1.2] $ops 1.2
} -returnCodes error -match glob -result {*no read toggled Q*}

test checkerboard-last-edge "a run that ends 0.3 ns after the rising edge after its last cycle is enough" -body {
    set table [synthetic_run]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 4530]
    }
    dict get [::gourd::score::checkerboard $table $ops 1.2] correct_pct
} -result 100.0

test checkerboard-no-last-edge "a run that ends before the rising edge after its last cycle is an error" -body {
    set table [synthetic_run]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 3300]
    }
    ::gourd::score::checkerboard $table $ops 1.2
} -returnCodes error -match glob -result {*before the rising edge after its last cycle*}

test windows-last-edge-only "a run that stops just after the rising edge after its last cycle takes that edge as the end" -body {
    # 35.3 ns holds the rising edge at 35.05 ns but not its falling edge, so
    # the last cycle's end comes from the search after the last pair
    set table [synthetic_run]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 3530]
    }
    lmap edge [lindex [::gourd::score::windows $table $ops 1.2] end] {format %.2f [expr {1e9 * $edge}]}
} -result {25.05 30.05 35.05}

test windows-last-edge-both-ways "the else-branch and a whole last pair give the same windows" -body {
    set table [synthetic_run]
    set short $table
    foreach name [dict keys $table] {
        dict set short $name [lrange [dict get $table $name] 0 3530]
    }
    expr {[::gourd::score::windows $short $ops 1.2] eq [::gourd::score::windows $table $ops 1.2]}
} -result 1

test checkerboard-short-run "a run that stops before the last cycle is an error" -body {
    ::gourd::score::checkerboard [synthetic_run] {{W 15 0} {R 15} {I} {I} {I} {I} {I}} 1.2
} -returnCodes error -match glob -result {*clock cycles*needed*}

test checkerboard-missing-vector "a run without ERR saved is an error" -body {
    set table [synthetic_run]
    dict unset table err
    ::gourd::score::checkerboard $table $ops 1.2
} -returnCodes error -match glob -result {*no vector 'err'*}

test wordline-peaks "unselected peaks skip the addressed row's own cycles" -body {
    set table [synthetic_run bump 0.12]
    set windows [::gourd::score::windows $table $ops 1.2]
    set peaks [::gourd::score::wordline_peaks $table $ops $windows]
    list [format %.2f [dict get $peaks 3]] [format %.2f [dict get $peaks 15]] [format %.2f [dict get $peaks 0]]
} -result {0.12 0.00 0.00}

# DETECTION

test term-flag "a set flag on either side is the flag term, whatever DONE says" -body {
    list [::gourd::score::err_term 1 0 1 0] [::gourd::score::err_term 0 1 0 0] [::gourd::score::err_term 0 1 1 1]
} -result {flag flag flag}

test term-done "no DONE or two DONEs without a flag is the completion term" -body {
    list [::gourd::score::err_term 0 0 0 0] [::gourd::score::err_term 0 0 1 1]
} -result {done done}

test term-none "exactly one DONE and no flag raises no term, on either side" -body {
    list [::gourd::score::err_term 0 0 1 0] [::gourd::score::err_term 0 0 0 1]
} -result {none none}

test term-garbled "a level other than 0 or 1 fails" -body {
    ::gourd::score::err_term 0 0 1 0.6
} -returnCodes error -match glob -result {*'0.6' is not 0 or 1*}

test flagged-all "every degraded read high and every healthy read after it low" -body {
    ::gourd::score::flagged {1 0 1 0} {0 2} {1 3}
} -result 100.0

test flagged-sticky "a flag that never clears counts for nothing" -body {
    ::gourd::score::flagged {1 1 1 1} {0 2} {1 3}
} -result 0.0

test flagged-half "one of two degraded reads missed gives 50%" -body {
    list [::gourd::score::flagged {1 0 0 0} {0 2} {1 3}] [::gourd::score::flagged {0 0 1 0} {0 2} {1 3}]
} -result {50.0 50.0}

test flagged-no-healthy-after "a degraded read with no healthy read after it is an error" -body {
    ::gourd::score::flagged {1 0 1} {0 2} {1}
} -returnCodes error -match glob -result {*no healthy read after it*}

test flagged-detect-sequence "the detect sequence's reads are scored cycle by cycle" -body {
    # cycles 2, 5 and 8 read the degraded cell, cycles 3, 6 and 9 a healthy one
    set degraded {2 5 8}
    set healthy {3 6 9}
    list [format %.1f [::gourd::score::flagged {0 0 1 0 0 1 0 0 1 0} $degraded $healthy]] \
        [format %.1f [::gourd::score::flagged {0 0 0 0 0 1 0 0 1 0} $degraded $healthy]] \
        [format %.1f [::gourd::score::flagged {0 0 1 0 0 1 1 0 1 0} $degraded $healthy]] \
        [format %.1f [::gourd::score::flagged {0 0 1 0 1 1 0 1 1 0} $degraded $healthy]]
} -result {100.0 66.7 66.7 100.0}

test flagged-order "the cycle lists may come in any order" -body {
    list [::gourd::score::flagged {0 0 1 0 0 0 0 0 1 0} {8 2 5} {9 3 6}] \
        [::gourd::score::flagged {0 0 1 0 0 0 0 0 1 0} {2 5 8} {6 9 3}]
} -result {66.66666666666667 66.66666666666667}

test flagged-next-healthy "the healthy read judged is the first after the degraded one, not a later one" -body {
    list [::gourd::score::flagged {1 1 0} {0} {1 2}] [::gourd::score::flagged {1 0 1} {0} {1 2}]
} -result {0.0 100.0}

test flagged-garbled-level "a level other than 0 or 1 in a scored cycle is an error" -body {
    list [catch {::gourd::score::flagged {0 0 nan 0 0 1 0 0 1 0} {2 5 8} {3 6 9}}] \
        [catch {::gourd::score::flagged {0 0 1 x 0 1 0 0 1 0} {2 5 8} {3 6 9}}]
} -result {1 1}

test flagged-outside "a degraded cycle beyond the run is an error" -body {
    ::gourd::score::flagged {0 0 1 0} {2 5} {3 6}
} -returnCodes error -match glob -result {*outside the run*}

test flagged-none "no degraded read is an error, never 100%" -body {
    ::gourd::score::flagged {0 0} {} {1}
} -returnCodes error -match glob -result {*no degraded read*}

# SENSING

# SAE whose 50% point is at the given time
proc with_sae {table at} {
    lassign [pwl_samples [list {0 0} [list [expr {$at - 0.025e-9}] 0] [list [expr {$at + 0.025e-9}] 1.2] {20e-9 1.2} {20.1e-9 0}] 10e-12 62e-9] - sae
    dict set table sae $sae
    return $table
}

test sense-differential "the differential is read where SAE crosses 50%" -body {
    set table [with_sae [synthetic_run] 15.8e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    lassign [lindex [::gourd::score::sense_differential $table $ops $windows 1.2] 0] cycle volts
    list $cycle [format %.3f $volts]
} -result {1 0.300}

test sense-differential-later "SAE twice as late sees twice the differential" -body {
    set table [with_sae [synthetic_run] 16.0e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    format %.3f [lindex [::gourd::score::sense_differential $table $ops $windows 1.2] 0 1]
} -result 0.600

test sense-differential-no-sae "a read in which SAE never fires is an error" -body {
    set table [with_sae [synthetic_run] 50e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    ::gourd::score::sense_differential $table $ops $windows 1.2
} -returnCodes error -match glob -result {*SAE never fired*}

# SAE pulses whose 50% points are at the given times, each 1 ns wide
proc with_sae_pulses {table times} {
    set corners {{0 0}}
    foreach at $times {
        lappend corners [list [expr {$at - 0.025e-9}] 0] [list [expr {$at + 0.025e-9}] 1.2] \
            [list [expr {$at + 1e-9}] 1.2] [list [expr {$at + 1.05e-9}] 0]
    }
    dict set table sae [lindex [pwl_samples $corners 10e-12 62e-9] 1]
    return $table
}

set readBoth {{W 15 0} {R 15} {W 15 1} {R 15} {I}}

test sense-differential-signed "a read of 0 whose BL fell is positive, and negative if a 1 was expected" -body {
    set table [with_sae [synthetic_run] 15.8e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    set right [lindex [::gourd::score::sense_differential $table $ops $windows 1.2] 0 1]
    set flipped [lindex [::gourd::score::sense_differential $table {{W 15 1} {R 15} {I}} $windows 1.2] 0 1]
    list [format %.3f $right] [format %.3f $flipped]
} -result {0.300 -0.300}

test sense-differential-both-values "reads of 0 and of 1 are both positive when right" -body {
    set table [with_sae_pulses [synthetic_run] {15.8e-9 36.0e-9}]
    set windows [::gourd::score::windows $table $readBoth 1.2]
    lmap item [::gourd::score::sense_differential $table $readBoth $windows 1.2] {
        format "%d %.3f" [lindex $item 0] [lindex $item 1]
    }
} -result {{1 0.300} {3 0.600}}

test sense-differential-nan "a differential that is not a number fails" -body {
    set table [with_sae [synthetic_run] 15.8e-9]
    set bl [dict get $table bl]
    dict set table bl [lreplace $bl 1580 1580 NaN]
    set windows [::gourd::score::windows $table $ops 1.2]
    ::gourd::score::sense_differential $table $ops $windows 1.2
} -returnCodes error -match glob -result {*non-numeric*}

# READS UNDER TEST

test reads-known "the smallest signed differential and the slowest fall, in either order" -body {
    set early [::gourd::score::reads [with_sae_pulses [synthetic_run qStart 0 qEnd 0 qLate {36.5e-9 1.2}] {15.8e-9 36.0e-9}] $readBoth 1.2]
    set late [::gourd::score::reads [with_sae_pulses [synthetic_run qStart 0 qEnd 0 qLate {36.5e-9 1.2}] {16.0e-9 35.8e-9}] $readBoth 1.2]
    list [format %.3f [dict get $early dv_min]] [format %.3f [dict get $late dv_min]] \
        [dict get $early reads] [dict get $early wrong_reads] [format %.3f [expr {1e9 * [dict get $early fall_max]}]]
} -result {0.300 0.300 2 0 0.400}

test reads-silent "a wrong read with ERR low is silent, one with ERR high is flagged" -body {
    # Q stays low, so the read of 1 in cycle 3 is wrong
    set table [with_sae_pulses [synthetic_run qStart 0 qEnd 0] {15.8e-9 36.0e-9}]
    set quiet [::gourd::score::reads $table $readBoth 1.2]
    set table [with_sae_pulses [synthetic_run qStart 0 qEnd 0 err {0 0 0}] {15.8e-9 36.0e-9}]
    set errAt3 [pwl_samples {{0 0} {40.5e-9 0} {40.6e-9 1.2} {50.5e-9 1.2} {50.6e-9 0}} 10e-12 62e-9]
    dict set table err [lindex $errAt3 1]
    set flagged [::gourd::score::reads $table $readBoth 1.2]
    list [dict get $quiet wrong_reads] [dict get $quiet silent_reads] \
        [dict get $flagged wrong_reads] [dict get $flagged silent_reads] [dict get $flagged err_flags]
} -result {1 1 1 0 1}

test reads-wrong-side "a read whose wrong bitline fell has a negative differential" -body {
    set table [with_sae_pulses [synthetic_run] {15.8e-9 36.0e-9}]
    set result [::gourd::score::reads $table {{W 15 1} {R 15} {W 15 0} {R 15} {I}} 1.2]
    list [format %.3f [dict get $result dv_min]] [format %.3f [expr {1e9 * [dict get $result fall_max]}]]
} -result {-0.600 0.400}

test reads-missing-sae "a run without SAE fails" -body {
    ::gourd::score::reads [synthetic_run] $readBoth 1.2
} -returnCodes error -match glob -result {*no vector 'sae'*}

test reads-unwritten "a read of a row that was never written fails" -body {
    set table [with_sae_pulses [synthetic_run] {15.8e-9 36.0e-9}]
    ::gourd::score::reads $table {{I} {R 15} {W 15 1} {R 15} {I}} 1.2
} -returnCodes error -match glob -result {*holds no known value*}

# LOADING

# Run a falls 1.5 V/ns from 15.6 ns, run b 1.2 V/ns. Both fire SAE at 15.8 ns
# and cross Q at 16.25 ns, so b reaches a's 0.3 V 50 ps later: access at
# equal margin goes from 1.2 ns to 1.25 ns, and 60 mV is lost at SAE.
proc loading_run {args} {
    set options [dict merge {rampB 1.0e-9 qB 16.2e-9} $args]
    set base [with_sae [synthetic_run] 15.8e-9]
    set step 10e-12
    set stop 62e-9
    set table [dict create time [dict get $base time] clk [dict get $base clk]]
    foreach run {a b} {
        dict set table sae_$run [dict get $base sae]
        dict set table blb_$run [lindex [pwl_samples {{0 1.2}} $step $stop] 1]
    }
    dict set table bl_a [dict get $base bl]
    set ramp [dict get $options rampB]
    dict set table bl_b [lindex [pwl_samples [list {0 1.2} {15.6e-9 1.2} [list [expr {15.6e-9 + $ramp}] 0] {20.5e-9 0} {21e-9 1.2}] $step $stop] 1]
    dict set table q_a [dict get $base q]
    set qB [dict get $options qB]
    dict set table q_b [lindex [pwl_samples [list {0 1.2} [list $qB 1.2] [list [expr {$qB + 0.1e-9}] 0]] $step $stop] 1]
    return $table
}

test loading-equal-margin "access at equal margin grows by the time to regain the differential" -body {
    set table [loading_run]
    set windows [::gourd::score::windows $table $ops 1.2]
    set result [::gourd::score::loading $table $ops $windows 1.2]
    list [format %.2f [dict get $result increase_pct]] [format %.2f [dict get $result plain_pct]] [format %.1f [dict get $result lost_mv]]
} -result {4.17 0.00 60.0}

test loading-plain "a later Q shows in the plain change as well" -body {
    set table [loading_run qB 16.32e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    set result [::gourd::score::loading $table $ops $windows 1.2]
    list [format %.2f [dict get $result increase_pct]] [format %.2f [dict get $result plain_pct]]
} -result {14.17 10.00}

test loading-one-sided "Q that toggles in one run only is an error" -body {
    set table [loading_run qB 70e-9]
    set windows [::gourd::score::windows $table $ops 1.2]
    ::gourd::score::loading $table $ops $windows 1.2
} -returnCodes error -match glob -result {*one run only*}
