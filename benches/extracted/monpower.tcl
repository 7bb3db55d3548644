#!/usr/bin/env tclsh
# Monitor power of the slice on the extracted column, from the monpower deck.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gourd::slicerun

proc read_file {path} {
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# A net inside the column takes the extraction's flat name, so
# xs.xcore.xcolumn.xcell0.q becomes xs.xcore.xcolumn.xcell0_q.
proc flat_names {text} {
    set result {}
    set at 0
    foreach {whole rest} [regexp -all -inline -indices {xs\.xcore\.xcolumn\.([A-Za-z0-9_.]+)} $text] {
        lassign $rest from to
        append result [string range $text $at [expr {$from - 1}]]
        append result [string map {. _} [string range $text $from $to]]
        set at [expr {$to + 1}]
    }
    return [append result [string range $text $at end]]
}

if {[catch {
    set run [::gourd::slicerun::environment]
    set root $::gourd::slicerun::root
    ::gourd::slicerun::column_files [dict get $run netlist]
    if {!$::gourd::slicerun::extracted} {
        error "the netlist [dict get $run netlist] holds no extracted column"
    }
    set deck [read_file [file join $root benches/monpower.sp]]

    # DECK ON THE EXTRACTION
    # The signoff netlist holds the column, so its schematic is not included,
    # the slice drops its bitline wire estimate, and the contents name the
    # extraction's nets.
    set includes [list \
        ".include netlists/column.spice" "" \
        ".include netlists/slice.spice" ".include [file join $root netlists/slice.spice]" \
        ".include benches/stimulus/monpower.spice" ".include [file join $root benches/stimulus/monpower.spice]" \
        ".include benches/stimulus/contents_xs.spice" ".include contents_extracted.spice"]
    foreach {from to} $includes {
        if {[string first $from $deck] < 0} {
            error "benches/monpower.sp no longer holds '$from'"
        }
    }
    set deck [string map $includes $deck]
    set core "xcore CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDMS VSS slice_core"
    if {[string first $core $deck] < 0} {
        error "benches/monpower.sp no longer instantiates slice_core as expected"
    }
    set deck [string map [list $core "$core bitline_wire=0"] $deck]
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 ".include [dict get $run header]" ".include [dict get $run netlist]"] \n]

    set dir [dict get $run dir]
    set contents [flat_names [read_file [file join $root benches/stimulus/contents_xs.spice]]]
    set handle [open [file join $dir contents_extracted.spice] w]
    puts -nonewline $handle $contents
    close $handle

    # RUN
    ::gourd::slicerun::spiceinit $dir
    set path [file join $dir monpower.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $dir monpower.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on monpower.sp ([string trim $message]); see $log"
    }
    ::gourd::slicerun::check_log $log monpower.sp
    set figures {}
    foreach name {uw_per_bitline uw_per_column column_fj strobe_fj} {
        if {![regexp -line "^$name = (\\S+)\$" [read_file $log] - value] || ![string is double -strict $value]} {
            error "no figure $name in $log"
        }
        lappend figures $name $value
    }
} message]} {
    puts stderr "monpower: $message"
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
