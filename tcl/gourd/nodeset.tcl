package provide gourd::nodeset 1.0
package require gourd::measure

namespace eval ::gourd::nodeset {
    namespace export solution ic_nodes lines
}

# OPERATING POINT FROM A LOG

# Node voltages of the table that ngspice prints under 'Initial Transient
# Solution' in a batch run, as a dict of lower-case node name -> volts.
# Branch currents are left out. A missing log, a missing table, an empty
# one or a value that is not a finite number is an error.
proc ::gourd::nodeset::solution {path} {
    if {![file exists $path]} {
        error "nodeset: no ngspice log $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} {
        error "nodeset: $path holds no initial transient solution"
    }
    set result [dict create]
    set inTable 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set fields [regexp -all -inline {\S+} $line]
        if {!$inTable} {
            if {$fields eq {Node Voltage}} { set inTable 1 }
            continue
        }
        if {[llength $fields] == 0} {
            if {[dict size $result]} { break }
            continue
        }
        if {[regexp {^-+$} [lindex $fields 0]]} { continue }
        if {[llength $fields] != 2} {
            error "nodeset: $path has an unreadable solution line '[string trim $line]'"
        }
        lassign $fields name value
        if {![::gourd::measure::finite $value]} {
            error "nodeset: $path gives '$value' for $name, not a number"
        }
        if {[string match *#branch $name]} { continue }
        dict set result [string tolower $name] $value
    }
    if {[dict size $result] == 0} {
        error "nodeset: the solution table of $path is empty"
    }
    return $result
}

# NODES WITH A START VALUE

# Lower-case names of the nodes that the .ic lines of a deck's text set,
# continuation lines included.
proc ::gourd::nodeset::ic_nodes {text} {
    set result {}
    set inIc 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.ic\M} $line]} {
            set inIc 1
        } elseif {![string match +* $line]} {
            set inIc 0
        }
        if {$inIc} {
            foreach {- name} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)} $line] {
                lappend result [string tolower $name]
            }
        }
    }
    return [lsort -unique $result]
}

# NODESET TEXT

# A .nodeset statement for every node of solution (a dict from solution)
# that lies inside an instance and that exclude does not name. Each value
# is written as a fraction of the supply vdd that the solution came from,
# so the same text serves every corner.
proc ::gourd::nodeset::lines {solution vdd exclude} {
    if {![::gourd::measure::finite $vdd] || $vdd <= 0} {
        error "nodeset: supply '$vdd' is not a positive number"
    }
    set entries {}
    dict for {name value} $solution {
        if {[string first . $name] < 0 || $name in $exclude} { continue }
        set fraction [expr {$value / double($vdd)}]
        if {abs($fraction) < 1e-3} {
            set level 0
        } elseif {abs($fraction - 1.0) < 1e-3} {
            set level "{vdd}"
        } else {
            set level [format "{%.4g*vdd}" $fraction]
        }
        lappend entries "+ v($name)=$level"
    }
    if {[llength $entries] == 0} {
        error "nodeset: no node of the solution is left to set"
    }
    return ".nodeset\n[join $entries \n]"
}
