package provide gourd::slicerun 1.0
package require gourd::measure
package require gourd::cycles
package require gourd::score

namespace eval ::gourd::slicerun {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable extracted 0
}

# ENVIRONMENT

# The signoff variables that a command bench needs, as a dict.
proc ::gourd::slicerun::environment {} {
    set result [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                        vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "slicerun: $name is not set"
        }
        dict set result $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file exists [dict get $result $key]]} {
            error "slicerun: [dict get $result $key] does not exist"
        }
    }
    return $result
}

# ngspice loads the kit's compiled models from a .spiceinit in its working
# folder; the kit's own copy names them through PDK, which may point at
# another kit, so the paths are written out here.
proc ::gourd::slicerun::spiceinit {dir} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "slicerun: PDK_ROOT is not set"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "slicerun: no compiled model $path"
        }
        lappend lines "osdi $path"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# DECK

# Cell contents of a checkerboard: cell (row, column) holds (row + column)
# mod 2. The critical column is column 15 and the critical row is row 15.
# The critical cell holds criticalBit, and every latch starts as latch_ic
# gives it for that value.
proc ::gourd::slicerun::checkerboard_ic {prefix critical {criticalBit 0}} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines [cell_ic [column_net $prefix xcell$row.q] [column_net $prefix xcell$row.qb] [expr {($row + 15) % 2}]]
    }
    for {set column 0} {$column < 15} {incr column} {
        lappend lines [state_ic $prefix.xrow$column [expr {(15 + $column) % 2}]]
    }
    lappend lines [state_ic $critical $criticalBit]
    lappend lines {*}[latch_ic $prefix $criticalBit]
    return ".ic\n[join $lines \n]"
}

# Cell contents for the slow-clock check: the critical cell holds
# criticalBit and the other 15 cells of the critical column hold 1, so all
# of them leak from the bitline that a read of a 0 in the critical cell
# leaves high. The critical row's other cells keep the checkerboard.
proc ::gourd::slicerun::opposite_ic {prefix critical {criticalBit 1}} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines [cell_ic [column_net $prefix xcell$row.q] [column_net $prefix xcell$row.qb] 1]
    }
    for {set column 0} {$column < 15} {incr column} {
        lappend lines [state_ic $prefix.xrow$column [expr {(15 + $column) % 2}]]
    }
    lappend lines [state_ic $critical $criticalBit]
    lappend lines {*}[latch_ic $prefix $criticalBit]
    return ".ic\n[join $lines \n]"
}

proc ::gourd::slicerun::state_ic {cell bit} {
    return [cell_ic $cell.q $cell.qb $bit]
}

proc ::gourd::slicerun::cell_ic {q qb bit} {
    if {$bit ni {0 1}} {
        error "slicerun: cell state '$bit' is not 0 or 1"
    }
    set high "{vdd}"
    if {$bit} {
        return "+ v($q)=$high v($qb)=0"
    }
    return "+ v($q)=0 v($qb)=$high"
}

# A net inside the column. The column's extraction is flat and names
# xsense.hold as xsense_hold.
proc ::gourd::slicerun::column_net {prefix path} {
    variable extracted
    if {$extracted} {
        return "$prefix.xcolumn.[string map {. _} $path]"
    }
    return "$prefix.xcolumn.$path"
}

# The files that a slice deck includes after the signoff netlist. Where that
# netlist already holds the column (its extraction, once the column is listed
# with its layout), the column's schematic is left out and the column's inner
# nets take the extraction's flat names.
proc ::gourd::slicerun::column_files {netlist} {
    variable extracted
    if {[catch {open $netlist} handle]} {
        error "slicerun: cannot read the netlist $netlist"
    }
    set text [read $handle]
    close $handle
    set extracted [regexp -nocase -line {^\.subckt\s+column\s} $text]
    set files {netlists/slice.spice benches/degraded_cell.spice}
    if {!$extracted} {
        set files [linsert $files 0 netlists/column.spice]
    }
    return $files
}

# The slice's own instance parameters. The extraction holds the drawn
# bitline wire, so the slice's estimate is dropped there.
proc ::gourd::slicerun::core_parameters {} {
    variable extracted
    return [expr {$extracted ? " bitline_wire=0" : ""}]
}

# LATCH STATES
# Every bench opens in the low phase with a write of the opposite of
# criticalBit to row 15. The input latches are transparent then and already
# hold that write (EN, WE and A all 1, D the new data). Q holds criticalBit,
# so the first read of the written data toggles it. The monitor latches are
# clear and ERR is 0.
proc ::gourd::slicerun::latch_ic {prefix criticalBit} {
    if {$criticalBit ni {0 1}} {
        error "slicerun: critical bit '$criticalBit' is not 0 or 1"
    }
    set high "{vdd}"
    set data [expr {1 - $criticalBit}]
    set lines {}

    # INPUT LATCHES
    set control $prefix.xcontrol
    set inputs "+ v($control.enx)=0 v($control.enl)=$high v($control.wex)=0 v($control.wel)=$high"
    foreach bit {0 1 2 3} {
        append inputs " v($control.a${bit}x)=0 v($prefix.al$bit)=$high"
    }
    lappend lines $inputs
    set data_net [column_net $prefix xwrite.data]
    set datab_net [column_net $prefix xwrite.datab]
    lappend lines [expr {$data
        ? "+ v($data_net)=$high v($datab_net)=0"
        : "+ v($data_net)=0 v($datab_net)=$high"}]

    # SENSE AMPLIFIER OUTPUT LATCH
    set hold [column_net $prefix xsense.hold]
    set holdb [column_net $prefix xsense.holdb]
    lappend lines [expr {$criticalBit
        ? "+ v($hold)=$high v($holdb)=0"
        : "+ v($hold)=0 v($holdb)=$high"}]

    # MONITOR LATCHES
    foreach side {t c} {
        set pulse xpulse_$side
        lappend lines "+ v([column_net $prefix flag_$side])=0 v([column_net $prefix $pulse.flagb])=$high v([column_net $prefix $pulse.run])=0 v([column_net $prefix $pulse.runk])=$high"
    }

    # ERR FLIP-FLOP
    # Master and slave of the error register both hold ERR = 0
    set master [column_net $prefix xerr.m]
    set masterb [column_net $prefix xerr.mb]
    set slave [column_net $prefix xerr.s]
    set slaveb [column_net $prefix xerr.sb]
    lappend lines "+ v($master)=$high v($masterb)=0 v($slave)=$high v($slaveb)=0"
    return $lines
}

# A slice with the degraded copy of the bitcell as its critical cell, run
# through ops at period tclk. vectors is a dict of data-file name -> ngspice
# expression. The critical cell starts with criticalBit. The run stops at
# stop seconds, or half a cycle after the last cycle when stop is empty.
# reltol stays at 1e-4 wherever a flag's set is a race near the trip point.
# Returns the deck's text.
proc ::gourd::slicerun::deck {ops scale tclk vectors data {criticalBit 0} {stop {}} {reltol 1e-4}} {
    variable root
    set env [environment]
    set lines {}
    lappend lines "degraded-cell slice run, scale $scale"
    lappend lines ".include [dict get $env header]"
    lappend lines ".include [dict get $env netlist]"
    foreach file [column_files [dict get $env netlist]] {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines ".param tclk=$tclk"
    if {![string is double -strict $reltol] || $reltol <= 0 || $reltol > 1e-3} {
        error "slicerun: reltol '$reltol' is not between 0 and 1e-3"
    }
    lappend lines ".options method=gear reltol=$reltol rshunt=1e12"
    lappend lines ""
    lappend lines "* SLICE"
    lappend lines "xs CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDM 0 slice_core[core_parameters]"
    lappend lines "xcritical bl blb wlc VDD 0 bitcell_degraded scale=$scale"
    lappend lines "vdd VDD 0 {vdd}"
    lappend lines "vddm VDDM 0 {vdd}"
    lappend lines ""
    lappend lines [output_loads]
    lappend lines ""
    lappend lines [::gourd::cycles::stimulus $ops]
    lappend lines ""
    lappend lines [checkerboard_ic xs xcritical $criticalBit]
    lappend lines ""

    # OPERATING POINT GUESS
    # The slice's operating point costs about 22 s at tt from a cold start,
    # where gmin stepping fails before source stepping finds it. A nodeset
    # taken from one solved trial lets Newton converge in a few iterations,
    # and the solution itself does not change.
    # The nodeset names the schematic's nodes, so an extracted column runs without it.
    variable extracted
    if {!$extracted} {
        lappend lines ".include [file join $root benches/nodeset_trial.spice]"
    }
    lappend lines ""
    if {$stop eq {}} {
        set stop [expr {([llength $ops] + 0.5) * $tclk + 0.3e-9}]
    }
    lappend lines [control $vectors $data $stop]
    return [join $lines \n]
}

# Q and ERR each drive 20 fF and one sg13g2_buf_1 input.
proc ::gourd::slicerun::output_loads {} {
    return [join {
        "* OUTPUT LOADS"
        "cq Q 0 20f"
        "xqbuf q_buffered Q VDD 0 sg13g2_buf_1"
        "cerr ERR 0 20f"
        "xerrbuf err_buffered ERR VDD 0 sg13g2_buf_1"
    } \n]
}

# The control section that runs the transient to stop and writes the
# vectors (a dict of data-file name -> ngspice expression) to data.
proc ::gourd::slicerun::control {vectors data stop} {
    set saves {}
    dict for {name expression} $vectors { lappend saves $expression }
    set lines {}
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "save [join $saves { }]"
    lappend lines "tran 100p $stop"
    dict for {name expression} $vectors {
        lappend lines "let $name = $expression"
    }
    lappend lines "wrdata $data [join [dict keys $vectors] { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# RUN

# Writes deck as NAME.sp in the signoff run folder, runs ngspice on one
# thread and returns the table it wrote. An ngspice error, a missing data
# file or a run that stopped early is an error.
proc ::gourd::slicerun::run {name text data} {
    set env [environment]
    set dir [dict get $env dir]
    spiceinit $dir
    set deckPath [file join $dir $name.sp]
    set logPath [file join $dir $name.log]
    set dataPath [file join $dir $data]
    file delete -force $dataPath
    set handle [open $deckPath w]
    puts $handle $text
    close $handle

    # ngspice reads .spiceinit and writes wrdata in its working folder
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deckPath >& $logPath} message]
    cd $here
    if {$status} {
        error "slicerun: ngspice failed on $name.sp ([string trim $message]); see $logPath"
    }
    check_log $logPath $name.sp
    return [::gourd::measure::read_table $dataPath]
}

# LOG SCAN

# Raises an error when the ngspice log at path is missing, reports an error
# or an aborted run, or never reached the end of a transient. A batch run
# prints 'No. of Data Rows' once its transient has finished.
proc ::gourd::slicerun::check_log {path deck} {
    if {![file exists $path]} {
        error "slicerun: no ngspice log $path for $deck"
    }
    set handle [open $path r]
    set log [read $handle]
    close $handle
    foreach pattern {{timestep too small} {doAnalyses: } {Error: } {simulation(s) aborted}} {
        if {[string first [string tolower $pattern] [string tolower $log]] >= 0} {
            error "slicerun: ngspice reported '$pattern' on $deck; see $path"
        }
    }
    if {![regexp {No\. of Data Rows : +[1-9][0-9]*} $log]} {
        error "slicerun: the transient of $deck did not finish; see $path"
    }
}

# TRIAL

# Cycles that a trial runs before its write, from the start-up bench
# (benches/startup.tcl), which finds ERR valid from the first read.
set ::gourd::slicerun::warmup 0

# One search trial: warmup idle cycles, a write of data to the degraded
# critical cell, which starts with the opposite value, and a read of it. The
# run stops 2.1 ns after the read's falling edge, once ERR has been captured.
# Returns a dict: correct (the read returned data), err (ERR after the
# read's falling edge), fall (80% to 30% fall of the bitline that
# discharged, in seconds), lead and done_lead (capture minus the rise of the
# flag or DONE of that bitline's monitor, in seconds, empty when it did not
# rise) and term (the error term at the capture, as score::err_term).
proc ::gourd::slicerun::trial {scale data {tclk 10e-9} {warmup {}}} {
    if {$warmup eq {}} {
        set warmup $::gourd::slicerun::warmup
    }
    if {$data ni {0 1}} {
        error "slicerun: trial data '$data' is not 0 or 1"
    }
    set ops [concat [lrepeat $warmup {I}] [list [list W 15 $data] {R 15}]]
    set vectors [dict create clk v(clk) q v(q) err v(err) bl v(bl) blb v(blb) eclk v(xs.eclk)]
    foreach net {flag_t flag_c done_t done_c} {
        dict set vectors $net v(xs.xcolumn.$net)
    }
    set name [format "trial_%s_%.4f" $data $scale]
    set stop [expr {[llength $ops] * $tclk + 2.1e-9}]
    set text [deck $ops $scale $tclk $vectors $name.data [expr {1 - $data}] $stop]
    set table [run $name $text $name.data]
    set vdd [dict get [environment] vdd]

    # CYCLE WINDOWS
    # The last window ends where the run stops, so ERR is sampled 50 ps
    # before that. The capture follows the replica wordline's fall, up to
    # 1.2 ns after CLK falls (ss 1.08 V 105 C), so ERR is sampled 0.8 ns or
    # more after it.
    set times [::gourd::measure::column $table time]
    set pairs [::gourd::cycles::edges $times [::gourd::measure::column $table clk] $vdd]
    if {[llength $pairs] != [llength $ops]} {
        error "slicerun: trial $name holds [llength $pairs] clock cycles, [llength $ops] expected"
    }
    set windows {}
    foreach pair $pairs next [lrange $pairs 1 end] {
        lassign $pair rise fall
        set end [expr {$next eq {} ? [lindex $times end] : [lindex $next 0]}]
        lappend windows [list $rise $fall $end]
    }
    set read [expr {[llength $ops] - 1}]
    set q [::gourd::score::levels $table q $windows $vdd]
    set err [::gourd::score::levels $table err $windows $vdd]
    set fall [lindex [::gourd::score::falls $table $ops $windows $vdd] 0 1]

    # LEADS OVER THE CAPTURE
    # The flag and DONE of the monitor on the bitline that fell
    lassign [lindex $windows $read] rise - end
    set half [expr {0.5 * $vdd}]
    set side [expr {$data ? "c" : "t"}]
    set capture [::gourd::measure::crossing $times [::gourd::measure::column $table eclk] $half fall $rise $end]
    if {$capture eq {}} {
        error "slicerun: no capture edge in the read of $name"
    }
    set leads [dict create]
    foreach signal {flag done} {
        set edge [::gourd::measure::crossing $times [::gourd::measure::column $table ${signal}_$side] $half rise $rise $end]
        dict set leads $signal [expr {$edge eq {} ? {} : $capture - $edge}]
    }

    # ERROR TERM AT THE CAPTURE
    set levels {}
    foreach net {flag_t flag_c done_t done_c} {
        set value [::gourd::measure::value_at $times [::gourd::measure::column $table $net] $capture]
        lappend levels [expr {$value > $half ? 1 : 0}]
    }
    set term [::gourd::score::err_term {*}$levels]
    return [dict create correct [expr {[lindex $q $read] == $data}] err [lindex $err $read] \
        fall $fall lead [dict get $leads flag] done_lead [dict get $leads done] term $term]
}
