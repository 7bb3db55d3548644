#!/usr/bin/env tclsh
# Trip ratio: the fall time at which ERR first rises, over the healthy fall.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::slicerun
package require gourd::measure
package require gourd::search

# SEARCH RANGE
# The model covers widths down to 0.15 um, a quarter of the access device.
# The search starts at the middle of the trip window and walks by 0.3 in
# scale, so a monitor inside the window costs about five trials a value.
set highestScale 4.0
set guess 2.2
set step 0.3
set tolerance 0.15
set trials [dict create]

proc flagged {data scale} {
    set key [format "%d %.4f" $data $scale]
    if {![dict exists $::trials $key]} {
        set result [::gourd::slicerun::trial $scale $data]
        if {![dict get $result correct]} {
            error "trip: the cell at scale [format %.4f $scale] did not read back the $data written to it"
        }
        dict set ::trials $key $result
        puts stderr [format "trip: data %d scale %.4f fall %.4f ns err %d term %s" $data $scale \
            [expr {1e9 * [dict get $result fall]}] [dict get $result err] [dict get $result term]]
    }
    return [dict get $::trials $key err]
}

proc fall {data scale} {
    return [dict get $::trials [format "%d %.4f" $data $scale] fall]
}

# BOTH MONITORS
# Data 0 discharges BL and tests the BL monitor, data 1 the BLB monitor.
# The two monitors are drawn alike, so the search for data 1 starts at the
# first flag of data 0 and walks by the tolerance.
if {[catch {
    set ratios [dict create]
    foreach data {0 1} {
        set found [::gourd::search::first_flag_near [list flagged $data] 1.0 $guess \
            $highestScale $step $tolerance 8]
        set guess [dict get $found high]
        set step $tolerance
        set healthy($data) [fall $data 1.0]
        set below($data) [fall $data [dict get $found low]]
        set above($data) [fall $data [dict get $found high]]
        set scaleAt($data) [dict get $found high]
        set termAt($data) [dict get $::trials [format "%d %.4f" $data $scaleAt($data)] term]
        dict set ratios ratio_$data [::gourd::measure::trip_ratio $below($data) $above($data) $healthy($data)]
    }
    lassign [::gourd::search::worse_ratio $ratios] worst ratio
} message]} {
    puts stderr "trip: $message"
    exit 1
}

puts [format "ratio = %.4f" $ratio]
foreach data {0 1} {
    puts [format "ratio_%d = %.4f" $data [dict get $ratios ratio_$data]]
    puts [format "th_%d_ns = %.4f" $data [expr {1e9 * $healthy($data)}]]
    puts [format "trip_fall_%d_ns = %.4f" $data [expr {0.5e9 * ($below($data) + $above($data))}]]
    puts [format "trip_scale_%d = %.4f" $data $scaleAt($data)]
    # 1 when FLAG raised ERR at the first flagged scale, 0 when only the
    # completion term did, so the deadline never stands in for the threshold
    puts [format "trip_by_flag_%d = %d" $data [expr {$termAt($data) eq "flag"}]]
}
puts [format "worse_data = %s" [string index $worst end]]
puts [format "trials = %d" [dict size $trials]]
