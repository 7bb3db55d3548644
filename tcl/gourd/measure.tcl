package provide gourd::measure 1.0

namespace eval ::gourd::measure {
    namespace export read_table column crossing fall_time value_at peak worst finite trip_ratio
}

# NUMBERS

# True for a word that Tcl reads as a double and that is neither nan nor
# infinite. ngspice writes nan and inf when a run diverges, and Tcl's own
# test for a double accepts both.
proc ::gourd::measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) <= 1.7976931348623157e308}} within]} {
        return 0
    }
    return $within
}

# TABLES

# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of names, then one row of numbers a step.
# Returns a dict of name -> list of values.
proc ::gourd::measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path header holds a number ($name) where a name belongs"
        }
        set columns($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![finite $field]} {
                error "measure: $path line $row holds '$field', not a number"
            }
            lappend columns($name) $field
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc ::gourd::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector '$name' in the waveform (have [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# CROSSINGS

# Time at which values cross level in the given direction (rise or fall),
# first after time from and before time to, by linear interpolation.
# Returns an empty string when there is none.
proc ::gourd::measure::crossing {times values level direction {from -1e99} {to 1e99}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $from && $previousTime < $to} {
            set crossed [expr {$direction eq "rise"
                ? ($previousValue < $level && $value >= $level)
                : ($previousValue > $level && $value <= $level)}]
            if {$crossed} {
                set at [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / double($value - $previousValue)}]
                if {$at >= $from && $at <= $to} {
                    return $at
                }
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return {}
}

# Value at time t, interpolated.
proc ::gourd::measure::value_at {times values t} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "measure: empty or unequal waveform"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the waveform"
    }
    set previousTime {}
    foreach time $times value $values {
        if {$time >= $t} {
            if {$previousTime eq {} || $time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue)
                * ($t - $previousTime) / double($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [lindex $values end]
}

# Highest (or lowest) value inside a time window.
proc ::gourd::measure::peak {times values from to {sense max}} {
    if {$sense ni {max min}} {
        error "measure: sense must be max or min, not '$sense'"
    }
    set best {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {![finite $value]} {
            error "measure: '$value' at $time is not a number"
        }
        if {$best eq {} || ($sense eq "max" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    if {$best eq {}} {
        error "measure: no sample between $from and $to"
    }
    return $best
}

# FALL TIME

# 80% to 30% fall of a bitline inside a window, in seconds. Both points
# must be crossed, and the 30% point after the 80% point.
proc ::gourd::measure::fall_time {times values vdd from to} {
    set high [crossing $times $values [expr {0.8 * $vdd}] fall $from $to]
    if {$high eq {}} {
        error "measure: the bitline never fell through 80% of VDD between $from and $to"
    }
    set low [crossing $times $values [expr {0.3 * $vdd}] fall $high $to]
    if {$low eq {}} {
        error "measure: the bitline passed 80% but not 30% of VDD before $to"
    }
    return [expr {$low - $high}]
}

# WORST CASE

# Largest (max) or smallest (min) of a list of numbers; an empty list or a
# word that is not a number is an error, never a zero.
proc ::gourd::measure::worst {values sense} {
    if {$sense ni {max min}} {
        error "measure: sense must be max or min, not '$sense'"
    }
    if {[llength $values] == 0} {
        error "measure: no values to take the $sense of"
    }
    set best {}
    foreach value $values {
        if {![finite $value]} {
            error "measure: '$value' is not a number"
        }
        if {$best eq {} || ($sense eq "max" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    return $best
}

# TRIP RATIO

# Mean of the falls of the last unflagged and the first flagged cell of a
# trip search, over the healthy fall. The unflagged cell is the faster one,
# so a bracket whose falls come in the other order is an error.
proc ::gourd::measure::trip_ratio {below above healthy} {
    foreach {name value} [list below $below above $above healthy $healthy] {
        if {![finite $value]} {
            error "measure: the $name fall '$value' is not a number"
        }
        if {$value <= 0} {
            error "measure: the $name fall $value is not positive"
        }
    }
    if {$below > $above} {
        error "measure: the unflagged cell fell in $below s, more slowly than the flagged one ($above s)"
    }
    return [expr {0.5 * ($below + $above) / $healthy}]
}
