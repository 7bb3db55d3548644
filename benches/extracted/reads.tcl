#!/usr/bin/env tclsh
# Healthy and 3x reads of both values on the extracted column, with the monitor's flag and deadline times.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gourd::slicerun
package require gourd::measure
package require gourd::search
package require gourd::score
package require gourd::wire

# PROBED NETS
# Each deadline net with the edge that ends its deadline. A pulse
# detector's DONE rises once its comparison is decided and its bitline has
# passed V_L.
set deadlines {{done_t rise} {done_c rise}}
set flags {flag_t flag_c}

# Nets whose first rise and fall in each read are printed as well, for the
# present monitor's diagnosis: both detectors' outputs, the error
# register's DONE agreement, both pulse detectors' replicas and overlap, and
# the sense amplifier's latch and set and clear outputs.
set traces {pulse_t pulse_c low_t low_c xerr_same xerr_errb
            xpulse_t_repr xpulse_t_repf xpulse_t_dlyb xpulse_t_passed xpulse_t_set
            xpulse_c_repr xpulse_c_repf xpulse_c_dlyb xpulse_c_passed xpulse_c_set
            xsense_outa xsense_outb xsense_setq xsense_clrq xsense_hold}

# The critical cell starts at 1, so both writes flip it.
set ops {{W 15 0} {R 15} {W 15 1} {R 15}}
set tclk 10e-9
set target 3.0
set highestScale 4.0
set runs [dict create]

proc probed_nets {} {
    set result $::flags
    foreach entry $::deadlines {
        lappend result [lindex $entry 0]
    }
    return [concat $result $::traces]
}

# Every probed net must exist in the extracted column, so that a renamed
# net is reported rather than read as a signal that never moved.
proc check_nets {netlist} {
    if {[catch {open $netlist} handle]} {
        error "cannot read the netlist $netlist"
    }
    set text [read $handle]
    close $handle
    ::gourd::slicerun::column_files $netlist
    if {!$::gourd::slicerun::extracted} {
        error "the netlist $netlist holds no extracted column"
    }
    ::gourd::wire::require_nets $text [probed_nets]
}

# First crossing of 50% in direction inside from to to, relative to at,
# or empty.
proc edge_from {table name direction from to at vdd} {
    set times [::gourd::measure::column $table time]
    set t [::gourd::measure::crossing $times [::gourd::measure::column $table $name] [expr {0.5 * $vdd}] $direction $from $to]
    return [expr {$t eq {} ? {} : $t - $at}]
}

# RUN

# Both reads at scale, as a dict data -> {q err fall capture times}, where
# times is a dict net -> seconds from the capture (empty when the edge
# never came).
proc reads {scale} {
    global ops tclk
    set key [format %.4f $scale]
    if {[dict exists $::runs $key]} {
        return [dict get $::runs $key]
    }
    set vdd $::env(SIGNOFF_VDD)
    set vectors [dict create clk v(clk) q v(q) err v(err) bl v(bl) blb v(blb) eclk v(xs.eclk) sae v(xs.sae)]
    foreach net [probed_nets] {
        dict set vectors $net "v([::gourd::slicerun::column_net xs $net])"
    }
    set name reads_$key
    set stop [expr {[llength $ops] * $tclk + 2.1e-9}]
    set text [::gourd::slicerun::deck $ops $scale $tclk $vectors $name.data 1 $stop]
    set table [::gourd::slicerun::run $name $text $name.data]

    # CYCLE WINDOWS
    # The run stops 2.1 ns after the last falling edge, at least 0.8 ns after
    # the last capture, so the last window ends there.
    set times [::gourd::measure::column $table time]
    set pairs [::gourd::cycles::edges $times [::gourd::measure::column $table clk] $vdd]
    if {[llength $pairs] != [llength $ops]} {
        error "$name holds [llength $pairs] clock cycles, [llength $ops] expected"
    }
    set windows {}
    foreach pair $pairs next [lrange $pairs 1 end] {
        lassign $pair rise fall
        set end [expr {$next eq {} ? [lindex $times end] : [lindex $next 0]}]
        lappend windows [list $rise $fall $end]
    }
    set q [::gourd::score::levels $table q $windows $vdd]
    set err [::gourd::score::levels $table err $windows $vdd]
    set falls [::gourd::score::falls $table $ops $windows $vdd]
    set sensed [::gourd::score::sense_differential $table $ops $windows $vdd]

    set result [dict create]
    foreach read {1 3} fall $falls sense $sensed {
        set data [lindex $ops [expr {$read - 1}] 2]
        lassign [lindex $windows $read] rise - end
        set capture [::gourd::measure::crossing $times [::gourd::measure::column $table eclk] [expr {0.5 * $vdd}] fall $rise $end]
        if {$capture eq {}} {
            error "no capture edge in the read of $data in $name"
        }
        set edges [dict create]
        foreach net $::flags {
            dict set edges $net [edge_from $table $net rise $rise $end $capture $vdd]
        }
        foreach entry $::deadlines {
            lassign $entry net direction
            dict set edges $net [edge_from $table $net $direction $rise $end $capture $vdd]
        }
        set traced [dict create]
        foreach net $::traces {
            foreach direction {rise fall} {
                dict set traced "${net}_$direction" [edge_from $table $net $direction $rise $end $capture $vdd]
            }
        }
        dict set result $data [dict create q [lindex $q $read] err [lindex $err $read] \
            fall [lindex $fall 1] dv_sae [lindex $sense 1] edges $edges traces $traced]
    }
    dict set ::runs $key $result
    return $result
}

proc fall_ratio {scale} {
    set ratio [expr {[dict get [reads $scale] 0 fall] / [dict get [reads 1.0] 0 fall]}]
    puts stderr [format "reads: scale %.4f fall of 0 %.4f ns ratio %.3f" $scale \
        [expr {1e9 * [dict get [reads $scale] 0 fall]}] $ratio]
    return $ratio
}

# REPORT

proc report {tag result} {
    dict for {data read} $result {
        set name ${tag}_$data
        puts [format "%s_q = %d" $name [dict get $read q]]
        puts [format "%s_err = %d" $name [dict get $read err]]
        puts [format "%s_fall_ns = %.4f" $name [expr {1e9 * [dict get $read fall]}]]
        puts [format "%s_dv_sae_mv = %.1f" $name [expr {1e3 * [dict get $read dv_sae]}]]
        set line [format "reads: %-9s Q %d ERR %d fall %.3f ns dv_sae %.0f mV" $name [dict get $read q] [dict get $read err] \
            [expr {1e9 * [dict get $read fall]}] [expr {1e3 * [dict get $read dv_sae]}]]
        dict for {net time} [dict get $read edges] {
            puts [format "%s_%s_seen = %d" $name $net [expr {$time ne {}}]]
            if {$time ne {}} {
                puts [format "%s_%s_ns = %.4f" $name $net [expr {1e9 * $time}]]
                append line [format ", %s %+.3f ns" $net [expr {1e9 * $time}]]
            } else {
                append line ", $net never"
            }
        }
        puts stderr $line
        set line "reads: $name"
        dict for {net time} [dict get $read traces] {
            if {$time ne {}} {
                puts [format "%s_%s_ns = %.4f" $name $net [expr {1e9 * $time}]]
                append line [format " %s %+.3f" $net [expr {1e9 * $time}]]
            }
        }
        puts stderr $line
    }
}

if {[catch {
    check_nets $::env(SIGNOFF_NETLIST)
    report healthy [reads 1.0]
    set found [::gourd::search::solve fall_ratio $target 1.0 $highestScale 0.03 6]
    set scale [dict get $found x]
    report slow [reads $scale]
    set healthy [reads 1.0]
    set slow [reads $scale]
} message]} {
    puts stderr "reads: $message"
    exit 1
}

puts [format "scale = %.4f" $scale]
foreach data {0 1} {
    puts [format "fall_ratio_%d = %.3f" $data [expr {[dict get $slow $data fall] / [dict get $healthy $data fall]}]]
}
puts [format "runs = %d" [dict size $runs]]
