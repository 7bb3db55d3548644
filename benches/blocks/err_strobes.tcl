#!/usr/bin/env tclsh
# Writes the strobe sources of the error register's history benches:
# tclsh benches/blocks/err_strobes.tcl history|powerup FILE

# STROBE TIMES
# Edges after the rising and the falling clock at the slice's ss_cold times,
# as in the block trip search: {start of the edge, its length} in ns.
set rising {
    clk {-0.05 0.1} eclk {0.05 0.1} arm {0.13 0.1} pchb {0.2 0.1}
    clr {0.29 0.1} wl {0.66 0.15} sae {1.25 0.1} wen {0.2 0.1}
}
set falling {
    clk {-0.05 0.1} eclk {0.19 0.1} arm {0.1 0.1} pchb {0.3 0.1}
    clr {0.5 0.1} wl {0.1 0.15} sae {0.1 0.1} wen {0.1 0.1}
}

# RD follows the input latches, which open in the low phase
set rdChange 0.5

# SCHEDULES
# A cycle is {kind rise fall}, times in ns. R reads a row and W writes it
# (the row is A or B). The power-up schedule ramps the supply over 10 ns
# with the clock high and holds it high until 12 ns.
proc history {} {
    set cycles {}
    foreach index {0 1 2 3 4 5} row {A B A B A B} {
        set rise [expr {5 + 10 * $index}]
        lappend cycles [list R$row $rise [expr {$rise + 5}]]
    }
    foreach index {0 1} row {A B} {
        set rise [expr {1060 + 10 * $index}]
        lappend cycles [list R$row $rise [expr {$rise + 5}]]
    }
    return [dict create ramp 0 first_fall {} cycles $cycles]
}

proc powerup {} {
    set cycles {}
    foreach index {0 1 2 3 4 5 6 7} kind {WA WB RA RB RA RB RA RB} {
        set rise [expr {17 + 10 * $index}]
        lappend cycles [list $kind $rise [expr {$rise + 5}]]
    }
    return [dict create ramp 10 first_fall 12 cycles $cycles]
}

# PWL TEXT

proc level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

proc time_ns {value} {
    return [format %gn $value]
}

# A source starts at its rest level, or ramps to it with the supply, and
# then takes each edge in turn.
proc pwl {start ramp edges} {
    if {$ramp > 0} {
        set points [list 0 0 [time_ns $ramp] [level $start]]
    } else {
        set points [list 0 [level $start]]
    }
    set now $start
    foreach edge $edges {
        lassign $edge at length to
        if {$to == $now} { continue }
        lappend points [time_ns $at] [level $now] [time_ns [expr {$at + $length}]] [level $to]
        set now $to
    }
    return "pwl([join $points { }])"
}

proc sources {schedule} {
    set ramp [dict get $schedule ramp]
    set cycles [dict get $schedule cycles]
    set firstFall [dict get $schedule first_fall]

    # levels in the high phase (1) and in the low phase (0), and at the start
    set high {clk 1 eclk 1 arm 1 pchb 1 clr 0}
    set low {clk 0 eclk 0 arm 0 pchb 0 clr 1}
    set start [expr {$ramp > 0 ? $high : $low}]
    foreach name {wla wlb sae wen rd} { dict set start $name 0 }

    foreach name [dict keys $start] { set edges($name) {} }
    if {$firstFall ne {}} {
        foreach name {clk eclk arm pchb clr} {
            lassign [dict get $::falling $name] offset length
            lappend edges($name) [list [expr {$firstFall + $offset}] $length [dict get $low $name]]
        }
    }
    foreach cycle $cycles {
        lassign $cycle kind rise fall
        set operation [string index $kind 0]
        set row [string tolower [string index $kind 1]]
        foreach name {clk eclk arm pchb clr} {
            lassign [dict get $::rising $name] offset length
            lappend edges($name) [list [expr {$rise + $offset}] $length [dict get $high $name]]
        }
        set pulsed [list wl$row]
        lappend pulsed [expr {$operation eq "R" ? "sae" : "wen"}]
        foreach name $pulsed {
            set base [string range $name 0 1]
            if {$base ne "wl"} { set base $name }
            lassign [dict get $::rising $base] offset length
            lappend edges($name) [list [expr {$rise + $offset}] $length 1]
        }
        lappend edges(rd) [list [expr {$rise - 5 + $::rdChange}] 0.1 [expr {$operation eq "R"}]]
        foreach name {clk eclk arm pchb clr} {
            lassign [dict get $::falling $name] offset length
            lappend edges($name) [list [expr {$fall + $offset}] $length [dict get $low $name]]
        }
        foreach name $pulsed {
            set base [string range $name 0 1]
            if {$base ne "wl"} { set base $name }
            lassign [dict get $::falling $base] offset length
            lappend edges($name) [list [expr {$fall + $offset}] $length 0]
        }
    }

    # the clock drives the write driver's latch as LCLK
    set nodes {clk lclk eclk eclk arm arm pchb pchb clr clr wla wla wlb wlb sae sae wen wen rd rd}
    set lines {}
    foreach {name node} $nodes {
        set resistance [expr {$name eq "rd" ? "1k" : 200}]
        lappend lines "v$name ${name}_source 0 [pwl [dict get $start $name] $ramp $edges($name)]"
        lappend lines "r$name ${name}_source $node $resistance"
    }
    return [join $lines \n]
}

# OUTPUT

lassign $argv name path
if {$name ni {history powerup} || $path eq {}} {
    puts stderr "usage: tclsh benches/blocks/err_strobes.tcl history|powerup FILE"
    exit 2
}
set schedule [$name]
set handle [open $path w]
puts $handle "* $name strobes, [llength [dict get $schedule cycles]] cycles"
puts $handle "* Generated by benches/blocks/err_strobes.tcl; do not edit."
puts $handle [sources $schedule]
close $handle
