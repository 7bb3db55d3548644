#!/usr/bin/env tclsh
# ERR after power-up: cycles until a 3x cell is flagged and a healthy one is not.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::slicerun
package require gourd::cycles
package require gourd::score
package require gourd::search

# Supplies and clock ramp together over rampTime and CLK stays high for
# holdTime more, so the latches, the monitors and ERR come up from whatever
# the ramp leaves. No node gets an initial condition. The first low phase
# follows, then the cycles of ops. Row 14 is never written, so its cell
# reads whatever the ramp left in it, which is a healthy read either way.
set rampTime 10e-9
set holdTime 2e-9
set tclk 10e-9
set ops {{W 15 0} {R 15} {R 14} {R 15}}

# A scale of 3.6 gives a fall of 3.2 to 3.9 times the healthy one at the
# five corners, printed as fall_ratio. At 3.4 the fall at ff_hot came to
# only 2.99 times the healthy one, and the bench stops below 3.
set scale 3.6
set lowestRatio 3.0

# DECK

proc startup_deck {ops scale tclk vectors data} {
    set env [::gourd::slicerun::environment]
    set root $::gourd::slicerun::root
    set shift [expr {$::rampTime + $::holdTime}]
    set lines {}
    lappend lines "power-up of the slice with a degraded critical cell, scale $scale"
    lappend lines ".include [dict get $env header]"
    lappend lines ".include [dict get $env netlist]"
    foreach file [::gourd::slicerun::column_files [dict get $env netlist]] {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines ".param tclk=$tclk tramp=$::rampTime tshift=$shift"
    lappend lines ".options method=gear reltol=3e-4 rshunt=1e12"  ;# a 3.6x cell and a healthy one, far from the trip point
    lappend lines ""
    lappend lines "* SLICE"
    lappend lines "xs CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDM 0 slice_core[::gourd::slicerun::core_parameters]"
    lappend lines "xcritical bl blb wlc VDD 0 bitcell_degraded scale=$scale"
    lappend lines ""
    lappend lines "* SUPPLY RAMP"
    lappend lines "vdd vdd_source 0 pwl(0 0 {tramp} {vdd})"
    lappend lines "rvdd vdd_source VDD 0.5"
    lappend lines "vddm vddm_source 0 pwl(0 0 {tramp} {vdd})"
    lappend lines "rvddm vddm_source VDDM 0.5"
    lappend lines ""
    lappend lines [::gourd::slicerun::output_loads]
    lappend lines ""

    # STIMULUS
    # The cycles' own stimulus, moved by tshift. CLK and every input that
    # starts high follow the supply ramp, and CLK holds high until tshift.
    set stimulus [string map [list "\{(" "\{tshift+("] [::gourd::cycles::stimulus $ops]]
    set clock "pwl(0 0 {tramp} {vdd} {tshift} {vdd} {tshift+100e-12} 0 "
    if {![regsub {vclk clk_source 0 pwl\(0 0 } $stimulus "vclk clk_source 0 $clock" stimulus]} {
        error "startup: the clock source has an unexpected form"
    }
    set stimulus [string map [list "pwl(0 {vdd}" "pwl(0 0 {tramp} {vdd}"] $stimulus]
    lappend lines $stimulus
    lappend lines ""

    set stop [expr {$shift + ([llength $ops] + 0.5) * $tclk + 0.3e-9}]
    lappend lines [::gourd::slicerun::control $vectors $data $stop]
    return [join $lines \n]
}

# RUN

if {[catch {
    set vectors [dict create clk v(clk) q v(q) err v(err) bl v(bl) blb v(blb)]
    set table [::gourd::slicerun::run startup [startup_deck $ops $scale $tclk $vectors startup.data] startup.data]
    set vdd [dict get [::gourd::slicerun::environment] vdd]
    set times [::gourd::measure::column $table time]
    set shift [expr {$rampTime + $holdTime}]

    # ERR left by the power-up high phase, sampled just before cycle 1
    set first [expr {$shift + 0.5 * $tclk - 50e-12}]
    set powerUp [expr {[::gourd::measure::value_at $times [::gourd::measure::column $table err] $first] > 0.5 * $vdd}]

    # The power-up high phase is not a cycle of ops, so windows start after it.
    set cycleTable [dict create]
    set keep [lmap time $times {expr {$time > $shift + 1e-9}}]
    dict for {name values} $table {
        dict set cycleTable $name [lmap value $values flag $keep {if {$flag} {set value} else continue}]
    }
    set windows [::gourd::score::windows $cycleTable $ops $vdd]
    set err [::gourd::score::levels $cycleTable err $windows $vdd]

    # FALLS
    # The degraded read's fall against the healthy read's, whichever line fell
    set degradedFall {}
    set healthyFall {}
    foreach op $ops window $windows {
        if {[lindex $op 0] ne "R"} { continue }
        lassign $window rise fall end
        set bl [::gourd::measure::value_at $times [::gourd::measure::column $table bl] $fall]
        set blb [::gourd::measure::value_at $times [::gourd::measure::column $table blb] $fall]
        set line [expr {$bl < $blb ? "bl" : "blb"}]
        set value [::gourd::measure::fall_time $times [::gourd::measure::column $table $line] $vdd $rise $fall]
        if {[lindex $op 1] == 15} { lappend degradedFall $value } else { lappend healthyFall $value }
    }
    set ratio [expr {[::gourd::measure::worst $degradedFall min] / [::gourd::measure::worst $healthyFall max]}]
    if {$ratio < $lowestRatio} {
        error [format "the degraded cell falls only %.2f times the healthy fall" $ratio]
    }

    # CYCLES UNTIL VALID
    set valid [::gourd::search::valid_from $ops $err]
} message]} {
    puts stderr "startup: $message"
    exit 1
}

puts [format "startup_cycles = %d" $valid]
puts [format "warmup_cycles = %d" [expr {$valid - 2}]]
puts [format "err_powerup = %d" $powerUp]
set i 1
foreach level $err {
    puts [format "err_cycle_%d = %d" $i $level]
    incr i
}
puts [format "fall_ratio = %.3f" $ratio]
