#!/usr/bin/env tclsh
# Writes the trip-ratio mismatch note from a trip_blocks run under samples.
# Usage: tclsh tcl/trip_mismatch.tcl SPEC_FOLDER NOTE COMMAND
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require gourd::measure

# The bisection in trip_blocks.sp runs between these scales, so a sample
# whose trip scale sits at either end never found its trip point.
set lowestScale 1.3
set highestScale 3.9
set samples 30

proc fail {message} {
    puts stderr "trip_mismatch: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: trip_mismatch.tcl SPEC_FOLDER NOTE COMMAND"
}
lassign $argv folder note command

# SAMPLE FIGURES
set path [file join $folder values.csv]
if {![file exists $path]} {
    fail "no $path"
}
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$path does not start with the expected header"
}
set ratios [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[lindex $fields 0] ne "trip_ratio_mismatch"} { continue }
    if {![regexp {^(\S+) sample ([0-9]+)$} [lindex $fields 1] - corner sample]} {
        fail "unparsed place '[lindex $fields 1]' in $path"
    }
    set value [lindex $fields 2]
    if {![::gourd::measure::finite $value]} {
        fail "sample $sample at $corner holds '$value', not a number"
    }
    dict set ratios $corner $sample $value
}

# SAMPLES WITHOUT A RATIO
# signoff records no row at all when one sample printed no ratio, so each
# sample folder's log is read as well. A sample whose search flagged even
# its lowest scale, or never flagged, says so in its log and is listed apart.
set noTrip [dict create]
foreach sampleFolder [lsort -dictionary [glob -nocomplain -directory [file join $folder trip_blocks] -type d *_sample_*]] {
    if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $sampleFolder] - corner sample]} {
        fail "unparsed sample folder $sampleFolder"
    }
    if {[dict exists $ratios $corner $sample]} { continue }
    set log [file join $sampleFolder run.log]
    if {![file exists $log]} {
        fail "no log $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^trip_ratio = (\S+)$} $text - value]} {
        if {![::gourd::measure::finite $value]} {
            fail "sample $sample at $corner holds '$value', not a number"
        }
        dict set ratios $corner $sample $value
        continue
    }
    if {![regexp {no trip point between scales (\S+) and (\S+)} $text - low high]} {
        fail "$corner sample $sample has no trip ratio and no reason in $log"
    }
    dict set noTrip $corner $sample "$low to $high"
    if {![dict exists $ratios $corner]} { dict set ratios $corner [dict create] }
}
if {[dict size $ratios] == 0} {
    fail "$path holds no trip_ratio_mismatch figure"
}

# TRIP SCALES AND COMPLETION TIMES
# Each sample's own log gives the scale at which FLAG first set, and from the
# read just above it the rise of DONE after FLAG and the leads of both over
# the capture.
set scales [dict create]
set timing [dict create]
set timingFigures {done_after_flag_ps done_lead_ns flag_lead_ns}
dict for {corner bySample} $ratios {
    set missing [expr {[dict exists $noTrip $corner] ? [dict size [dict get $noTrip $corner]] : 0}]
    if {[dict size $bySample] + $missing != $samples} {
        fail "$corner has [expr {[dict size $bySample] + $missing}] samples, $samples expected"
    }
    dict for {sample ratio} $bySample {
        set log [file join $folder trip_blocks ${corner}_sample_$sample run.log]
        if {![file exists $log]} {
            fail "no log $log"
        }
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {![regexp {trip_scale = (\S+)} $text - scale] || ![::gourd::measure::finite $scale]} {
            fail "no trip scale in $log"
        }
        dict set scales $corner $sample $scale
        foreach figure $timingFigures {
            if {![regexp "$figure = (\\S+)" $text - value] || ![::gourd::measure::finite $value]} {
                fail "no $figure in $log"
            }
            dict set timing $corner $figure $sample $value
        }
    }
}

# STATISTICS
set rows {}
set timingRows {}
set outside {}
dict for {corner bySample} $ratios {
    set values [dict values $bySample]
    set count [llength $values]
    if {$count < 2} {
        fail "$corner has $count samples with a trip ratio"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set highest [::gourd::measure::worst $values max]
    set lowest [::gourd::measure::worst $values min]
    set highSample {}
    set lowSample {}
    set misses 0
    dict for {sample value} $bySample {
        if {$value == $highest && $highSample eq {}} { set highSample $sample }
        if {$value == $lowest && $lowSample eq {}} { set lowSample $sample }
        set scale [dict get $scales $corner $sample]
        if {$scale <= $lowestScale + 0.02 || $scale >= $highestScale - 0.02} {
            lappend outside "$corner sample $sample (trip scale $scale)"
        }
        if {$value < 1.5 || $value > 2.7} { incr misses }
    }
    if {[dict exists $noTrip $corner]} {
        dict for {sample range} [dict get $noTrip $corner] {
            incr misses
            lappend outside "$corner sample $sample (no trip point between scales $range)"
        }
    }
    lappend rows [format "| %s | %d | %.3f | %.3f | %.3f | %.3f (sample %s) | %.3f (sample %s) | %d |" \
        $corner $count $mean $sigma [expr {$mean + 3 * $sigma}] $highest $highSample $lowest $lowSample $misses]

    set cells [list $corner]
    foreach figure $timingFigures {
        set bySampleFigure [dict get $timing $corner $figure]
        set smallest [::gourd::measure::worst [dict values $bySampleFigure] min]
        set smallSample {}
        set negative 0
        dict for {sample value} $bySampleFigure {
            if {$value < 0} { incr negative }
            if {$value == $smallest && $smallSample eq {}} { set smallSample $sample }
        }
        set digits [expr {[string match *_ps $figure] ? 1 : 3}]
        lappend cells [format "%.*f (sample %s)" $digits $smallest $smallSample] $negative
    }
    lappend timingRows "| [join $cells { | }] |"
}

# NOTE
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- cells netlists benches]] ne {} ? " with uncommitted changes to the circuits or benches" : ""}]
set text "# Trip ratio under mismatch

The block trip search (`benches/blocks/trip_blocks.sp`, a degraded cell in row 15 of the slice's own column with both monitors and the error register, strobes from sources at the slice's timing) was run under $samples fixed-seed mismatch samples at each corner below. The figures come from the schematic, on commit $commit$dirty, by

    $command

Each sample's ratio is the fall time at which FLAG first sets over that sample's own healthy fall. The specification's window is 1.5 to 2.7.

| Corner | Samples | Mean | Sigma | Mean + 3 sigma | Highest | Lowest | Outside 1.5 to 2.7 |
|---|---|---|---|---|---|---|---|
[join $rows \n]

The same runs read a cell just above each sample's trip point, where FLAG sets at the end of the overlap, which is the latest set for a read. DONE must rise after FLAG, or the capture can see a decided read with no flag, and both must lead the capture at the falling edge.

| Corner | Smallest DONE after FLAG (ps) | Below 0 | Smallest DONE lead (ns) | Below 0 | Smallest FLAG lead (ns) | Below 0 |
|---|---|---|---|---|---|---|
[join $timingRows \n]

This note is written by `tcl/trip_mismatch.tcl` from the run's `values.csv` and logs.
"
if {[llength $outside]} {
    append text "
The search found no trip point inside its scale range of $lowestScale to $highestScale for [join $outside {, }]. Such a sample counts as outside 1.5 to 2.7, and the other columns of its corner hold only the samples with a measured trip point.
"
}
set handle [open $note w]
puts -nonewline $handle $text
close $handle
puts $text
if {[llength $outside]} { exit 1 }
