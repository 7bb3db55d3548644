# Combines the detector, delay, trip_blocks and monitor block benches into one table per corner.
# Usage: tclsh benches/blocks/trip_ratio.tcl SPEC_DIR [SPEC_DIR ...]

proc read_figures {path} {
    set figures [dict create]
    if {![file readable $path]} {
        return $figures
    }
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc find_log {roots bench corner} {
    foreach root $roots {
        set path [file join $root $bench $corner run.log]
        if {[file readable $path]} {
            return $path
        }
    }
    return ""
}

proc figure {figures name format} {
    if {[dict exists $figures $name]} {
        return [format $format [dict get $figures $name]]
    }
    return "-"
}

if {$argc < 1} {
    puts stderr "usage: trip_ratio.tcl SPEC_DIR ..."
    exit 2
}

set corners {tt ss_cold ff_hot sf_hot fs_cold}
puts "| corner | V_H (V) | V_L (V) | rest (V) | k | s (ps) | D (ps) | T_h (ps) | trip ratio, formula | trip ratio, blocks | 3x ratio | 3x lead (ps) | LOW margin (ps) | C_in (fF) | energy (fJ) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set missing 0
foreach corner $corners {
    set detector [read_figures [find_log $argv detector $corner]]
    set delay [read_figures [find_log $argv delay $corner]]
    set monitor [read_figures [find_log $argv monitor $corner]]
    set search [read_figures [find_log $argv trip_blocks $corner]]

    # TRIP RATIO
    set ratio "-"
    if {[dict exists $detector k] && [dict exists $detector s_healthy_ps] && [dict exists $delay d_ps] && [dict exists $delay th_ps]} {
        set k [dict get $detector k]
        set skew [dict get $detector s_healthy_ps]
        set ratio [format %.2f [expr {([dict get $delay d_ps] - $skew) / ($k * [dict get $delay th_ps])}]]
    } else {
        incr missing
    }

    puts "| $corner | [figure $detector v_high %.3f] | [figure $detector v_low %.3f] | [figure $delay v_rest %.3f] | [figure $detector k %.3f] | [figure $detector s_healthy_ps %.0f] | [figure $delay d_ps %.0f] | [figure $delay th_ps %.0f] | $ratio | [figure $search trip_ratio %.2f] | [figure $monitor slow_ratio %.2f] | [figure $monitor lead_ps %.0f] | [figure $search low_margin_ps %.0f] | [figure $detector cin_ff %.2f] | [figure $monitor energy_per_bitline_fj %.0f] |"
}
if {$missing > 0} {
    puts stderr "$missing corner(s) without detector and delay figures"
    exit 1
}
