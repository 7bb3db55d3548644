package provide gourd::search 1.0

namespace eval ::gourd::search {
    namespace export first_flag solve monotonic
}

# Points are {x y} pairs. Sorted by x, y must never fall. Returns nothing
# and raises an error naming the first pair that breaks the order.
proc ::gourd::search::monotonic {points} {
    set sorted [lsort -real -index 0 $points]
    set previous {}
    foreach point $sorted {
        if {$previous ne {} && [lindex $point 1] < [lindex $previous 1]} {
            error "search: response is not monotonic: $previous then $point"
        }
        set previous $point
    }
}

# One trial of a search: the response at x, which must be one of allowed
# (a list of words) or, with allowed empty, a number.
proc ::gourd::search::probe {evaluate x allowed} {
    set y [{*}$evaluate $x]
    if {$allowed ne {}} {
        if {$y ni $allowed} {
            error "search: trial at $x returned '$y', not [join $allowed { or }]"
        }
    } elseif {![string is double -strict $y]} {
        error "search: trial at $x returned '$y', not a number"
    }
    return $y
}

# BISECTION
#
# Narrows a bracket whose low end gave 0 and high end 1 to tolerance, with
# used trials already spent of steps. Returns {below above used points}.
proc ::gourd::search::bisect {evaluate below above tolerance steps used points} {
    while {$above - $below > $tolerance} {
        if {$used >= $steps} {
            error "search: no bracket narrower than $tolerance after $steps trials ($below to $above)"
        }
        set x [expr {0.5 * ($below + $above)}]
        set y [probe $evaluate $x {0 1}]
        incr used
        lappend points [list $x $y]
        monotonic $points
        if {$y} { set above $x } else { set below $x }
    }
    return [list $below $above $used $points]
}

# FIRST FLAG
#
# Smallest x in [low, high] at which the command prefix evaluate returns 1.
# evaluate returns 0 or 1. A coarse grid of gridCount points comes first so
# that a response which rises, falls and rises again is caught, then
# bisection narrows the step to tolerance, within steps evaluations at most.
# Returns a dict: low (last x that gave 0), high (first x that gave 1), points.
proc ::gourd::search::first_flag {evaluate low high {gridCount 4} {tolerance 0.02} {steps 12}} {
    if {!($high > $low)} {
        error "search: empty interval $low to $high"
    }
    set points {}
    set used 0
    for {set i 0} {$i < $gridCount} {incr i} {
        set x [expr {$low + ($high - $low) * $i / double($gridCount - 1)}]
        lappend points [list $x [probe $evaluate $x {0 1}]]
        incr used
    }
    monotonic $points

    if {[lindex $points 0 1] == 1} {
        error "search: flagged already at the low end $low"
    }
    if {[lindex $points end 1] == 0} {
        error "search: no flag up to the high end $high"
    }

    set below $low
    set above $high
    foreach point $points {
        lassign $point x y
        if {$y == 0 && $x > $below} { set below $x }
        if {$y == 1 && $x < $above} { set above $x }
    }

    lassign [bisect $evaluate $below $above $tolerance $steps $used $points] below above used points
    return [dict create low $below high $above points [lsort -real -index 0 $points]]
}

# FIRST FLAG FROM A GUESS
#
# As first_flag, for a step whose place is roughly known: low must give 0,
# then guess is tried, and the search walks from it by step, up while it
# gives 0 and down while it gives 1, until the step is bracketed inside
# low to high. Bisection then narrows the bracket to tolerance. Last, high
# itself is tried unless it was already, so that a flag which drops out
# again for slower cells is caught. Every point taken must be monotonic.
# Returns the same dict as first_flag.
proc ::gourd::search::first_flag_near {evaluate low guess high step {tolerance 0.15} {steps 8}} {
    if {!($high > $low) || $guess <= $low || $guess > $high || !($step > 0)} {
        error "search: guess $guess and step $step do not fit in $low to $high"
    }
    set points [list [list $low [probe $evaluate $low {0 1}]]]
    if {[lindex $points 0 1] == 1} {
        error "search: flagged already at the low end $low"
    }
    set used 1
    set below $low
    set above {}
    set x $guess
    while {$above eq {}} {
        if {$used >= $steps} {
            error "search: no flag found after $steps trials"
        }
        set y [probe $evaluate $x {0 1}]
        incr used
        lappend points [list $x $y]
        monotonic $points
        if {$y} {
            set above $x
            # walk down until a 0 is found above the known one
            while 1 {
                set x [expr {$above - $step}]
                if {$x <= $below} { break }
                if {$used >= $steps} {
                    error "search: no bracket found after $steps trials"
                }
                set y [probe $evaluate $x {0 1}]
                incr used
                lappend points [list $x $y]
                monotonic $points
                if {$y} { set above $x } else { set below $x; break }
            }
        } else {
            set below $x
            if {$x >= $high} {
                error "search: no flag up to the high end $high"
            }
            set x [expr {min($x + $step, $high)}]
        }
    }

    lassign [bisect $evaluate $below $above $tolerance $steps $used $points] below above used points

    if {[lsearch -real -index 0 $points $high] < 0} {
        if {$used >= $steps} {
            error "search: no trial left for the high end $high after $steps trials"
        }
        lappend points [list $high [probe $evaluate $high {0 1}]]
        monotonic $points
    }
    return [dict create low $below high $above points [lsort -real -index 0 $points]]
}

# SOLVE
#
# x in [low, high] at which the command prefix evaluate returns target,
# for a response that rises with x, by regula falsi within steps
# evaluations and a relative tolerance on the response. Returns a dict:
# x, y and points.
proc ::gourd::search::solve {evaluate target low high {tolerance 0.02} {steps 8}} {
    if {!($high > $low)} {
        error "search: empty interval $low to $high"
    }
    set yLow [probe $evaluate $low {}]
    set yHigh [probe $evaluate $high {}]
    set points [list [list $low $yLow] [list $high $yHigh]]
    set used 2
    monotonic $points
    if {$yLow > $target || $yHigh < $target} {
        error "search: target $target lies outside $yLow to $yHigh"
    }

    set best [list $low $yLow]
    foreach point $points {
        if {abs([lindex $point 1] - $target) < abs([lindex $best 1] - $target)} { set best $point }
    }
    while {abs([lindex $best 1] - $target) > $tolerance * abs($target)} {
        if {$used >= $steps} {
            error "search: response $target not reached within $tolerance after $steps trials (best $best)"
        }
        if {$yHigh == $yLow} {
            error "search: flat response between $low and $high"
        }
        set x [expr {$low + ($target - $yLow) * ($high - $low) / double($yHigh - $yLow)}]
        # keep a step off the ends so regula falsi cannot stall on one side
        set margin [expr {0.05 * ($high - $low)}]
        if {$x < $low + $margin} { set x [expr {$low + $margin}] }
        if {$x > $high - $margin} { set x [expr {$high - $margin}] }
        set y [probe $evaluate $x {}]
        incr used
        lappend points [list $x $y]
        monotonic $points
        if {$y < $target} {
            set low $x
            set yLow $y
        } else {
            set high $x
            set yHigh $y
        }
        if {abs($y - $target) < abs([lindex $best 1] - $target)} { set best [list $x $y] }
    }
    return [dict create x [lindex $best 0] y [lindex $best 1] points [lsort -real -index 0 $points]]
}

# The worse of the trip ratios in ratios (a dict of name -> ratio): the one
# farther from centre, so that a monitor near either edge of the window
# decides the figure. Returns {name ratio}.
proc ::gourd::search::worse_ratio {ratios {centre 2.1}} {
    if {[dict size $ratios] == 0} {
        error "search: no trip ratios to choose from"
    }
    set best {}
    dict for {name ratio} $ratios {
        if {![string is double -strict $ratio] || [string match -nocase *n* $ratio]} {
            error "search: trip ratio '$ratio' of $name is not a number"
        }
        if {$best eq {} || abs($ratio - $centre) > abs([lindex $best 1] - $centre)} {
            set best [list $name $ratio]
        }
    }
    return $best
}

# START-UP

# First cycle (counted from 1) from which every read scores right: ERR 1 in
# a read of degradedRow and 0 in a read of any other row. err holds one
# level a cycle. A last read that is wrong is an error, since ERR then never
# became valid.
proc ::gourd::search::valid_from {ops err {degradedRow 15}} {
    if {[llength $ops] != [llength $err]} {
        error "search: [llength $ops] operations against [llength $err] ERR levels"
    }
    set valid {}
    for {set i [expr {[llength $ops] - 1}]} {$i >= 0} {incr i -1} {
        set op [lindex $ops $i]
        set level [lindex $err $i]
        if {$level ni {0 1}} {
            error "search: ERR level '$level' in cycle [expr {$i + 1}] is not 0 or 1"
        }
        if {[lindex $op 0] ne "R"} { continue }
        set want [expr {[lindex $op 1] == $degradedRow ? 1 : 0}]
        if {$level != $want} { break }
        set valid [expr {$i + 1}]
    }
    if {$valid eq {}} {
        error "search: ERR is wrong in the last read, so it never became valid"
    }
    return $valid
}
