#!/usr/bin/env tclsh
# Trip ratio: the fall time at which ERR first rises, over the healthy fall.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gourd::slicerun
package require gourd::search

# The model covers widths down to 0.15 um, a quarter of the access device.
set highestScale 4.0
set trials [dict create]

proc flagged {scale} {
    set scale [format %.4f $scale]
    if {![dict exists $::trials $scale]} {
        set result [::gourd::slicerun::trial $scale 0]
        if {![dict get $result correct]} {
            error "trip: the cell at scale $scale did not read back the 0 written to it"
        }
        dict set ::trials $scale $result
        puts stderr [format "trip: scale %s fall %.4f ns err %d" $scale \
            [expr {1e9 * [dict get $result fall]}] [dict get $result err]]
    }
    return [dict get $::trials $scale err]
}

if {[catch {
    flagged 1.0
    set healthy [dict get $trials 1.0000 fall]
    set found [::gourd::search::first_flag flagged 1.0 $highestScale 3 0.1 9]
    set below [dict get $trials [format %.4f [dict get $found low]] fall]
    set above [dict get $trials [format %.4f [dict get $found high]] fall]
    set ratio [expr {0.5 * ($below + $above) / $healthy}]
} message]} {
    puts stderr "trip: $message"
    exit 1
}

puts [format "ratio = %.4f" $ratio]
puts [format "th_ns = %.4f" [expr {1e9 * $healthy}]]
puts [format "trip_fall_ns = %.4f" [expr {0.5e9 * ($below + $above)}]]
puts [format "trip_scale = %.4f" [dict get $found high]]
puts [format "trials = %d" [dict size $trials]]
