# ---------------------------------------------------------------------------
# predict.tcl    sizer predictions against simulation and extraction
# ---------------------------------------------------------------------------

namespace eval nester::predict {
    # figure  bench     simulated name     kind      tolerance
    variable checks {
        gain_db           openloop  gain_db           db        6.0
        ugf_hz            openloop  ugf_hz            relative  0.30
        phase_margin_deg  loop      phase_margin_deg  degrees   8.0
        pole_hz           pole      pole_hz           relative  0.30
        midband_db        pole      midband_db        db        2.0
        iq_a              op        iq_a              relative  0.30
    }
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# One figure: the error in the check's own measure, and whether it holds.
# A relative error is taken against the simulated figure.
proc nester::predict::compare {kind tolerance predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![nester::util::is_number $value]} { error "'$value' is not a number" }
    }
    switch -- $kind {
        relative {
            if {$simulated <= 0} { error "simulated figure $simulated is not positive" }
            set error [expr {$predicted / double($simulated) - 1}]
        }
        db - degrees {
            set error [expr {$predicted - double($simulated)}]
        }
        default { error "unknown comparison '$kind'" }
    }
    return [list $error [expr {abs($error) <= $tolerance}]]
}

# PREDICTED and SIMULATED are {CORNER {FIGURE VALUE}} dicts. Every corner of
# CORNERS must hold every figure in both. Returns the rows and the misses.
proc nester::predict::judge {corners predicted simulated} {
    variable checks
    set rows {}
    set misses {}
    foreach corner $corners {
        foreach {figure bench name kind tolerance} $checks {
            if {![dict exists $predicted $corner $figure]} {
                error "no predicted $figure at $corner"
            }
            if {![dict exists $simulated $corner $bench $name]} {
                error "no simulated $bench.$name at $corner"
            }
            set want [dict get $predicted $corner $figure]
            set got [dict get $simulated $corner $bench $name]
            lassign [compare $kind $tolerance $want $got] error holds
            lappend rows [list $corner $figure $want $got $error $holds]
            if {!$holds} { lappend misses "$figure at $corner" }
        }
    }
    return [list $rows $misses]
}

proc nester::predict::format_error {kind error} {
    if {$kind eq "relative"} { return [format "%+.1f %%" [expr {100 * $error}]] }
    return [format "%+.2f" $error]
}

# ---------------------------------------------------------------------------
# Figures of a sign-off run
# ---------------------------------------------------------------------------
# report.json holds the worst figure of each row only, so the figure at
# every corner is read from the run's spec/values.csv, which must say that
# it was measured on the layout. A figure that no row reads comes from the
# bench's own output in the run folder.

namespace eval nester::predict {
    # bench     simulated name     row
    variable rows {
        openloop  gain_db           dc_gain
        openloop  ugf_hz            ugf
        loop      phase_margin_deg  phase_margin
        pole      pole_hz           pole
    }
    # bench     simulated name  folder  log          printed name     scale
    variable logs {
        pole      midband_db    pole    run.log      midband_db       1
        op        iq_a          trim    command.log  iq_untrimmed_ua  1e-6
    }
}

# Every value of ROW at CORNER in values.csv TEXT, as {where value netlist}
proc nester::predict::values_csv {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv begins with '[lindex $lines 0]', not its header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "values.csv: cannot read '$line'"
        }
        dict lappend values $row [list [string trim $where \"] $value $netlist]
    }
    return $values
}

# The figures of the run in RUN for CORNERS, as {CORNER {BENCH {NAME VALUE}}}
proc nester::predict::signoff_figures {run corners} {
    variable rows
    variable logs
    package require json
    set report [file join $run report.json]
    if {![file isfile $report]} { error "$report is missing (run make signoff)" }
    if {[catch {json::json2dict [nester::util::read_file $report]} document]} {
        error "$report is not JSON: $document"
    }
    if {![dict exists $document checks spec items]} { error "$report has no spec check" }
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} { error "$csv is missing" }
    set values [values_csv [nester::util::read_file $csv]]

    set figures {}
    foreach {bench name row} $rows {
        if {![dict exists $values $row]} { error "the sign-off run has no row $row" }
        foreach corner $corners {
            set found [lsearch -inline -index 0 [dict get $values $row] $corner]
            if {$found eq ""} { error "the sign-off run has no $row at $corner" }
            lassign $found where value netlist
            if {$netlist ne "layout"} {
                error "the sign-off run measured $row at $corner on the $netlist, not the layout"
            }
            if {![nester::util::is_number $value]} { error "$row at $corner is '$value', not a number" }
            dict set figures $corner $bench $name $value
        }
    }
    foreach {bench name folder log printed scale} $logs {
        foreach corner $corners {
            set path [file join $run spec $folder $corner $log]
            if {![file isfile $path]} { error "$path is missing" }
            set text [nester::util::read_file $path]
            if {![regexp -line "^$printed\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
                error "$path prints no $printed"
            }
            if {![nester::util::is_number $value]} { error "$printed at $corner is '$value', not a number" }
            dict set figures $corner $bench $name [expr {$value * $scale}]
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# With -extracted the predictions are held against the sign-off run in
# build/signoff/DESIGN, measured on the extracted netlist, and the table
# goes to build/sim/DESIGN.extracted.txt.
proc nester::cmd_predict {args} {
    variable predict::checks
    package require json
    set usage "usage: laz-nester predict DESIGN ?-extracted?"
    set design [lindex $args 0]
    if {$design eq "" || [llength $args] > 2} { error $usage }
    set extracted [expr {[lindex $args 1] eq "-extracted"}]
    if {[llength $args] == 2 && !$extracted} { error $usage }
    set sizing [nester::util::read_dict build/size/$design.tcl]
    if {![dict exists $sizing predicted]} { error "build/size/$design.tcl holds no predictions" }
    set corners [lmap corner [nester::util::corners signoff/$design.limits.toml] {
        dict get $corner name
    }]
    if {$extracted} {
        set measured [predict::signoff_figures build/signoff/$design $corners]
        set column extracted
        set output build/sim/$design.extracted.txt
    } else {
        set path build/sim/$design.json
        if {![file isfile $path]} { error "simulation $path is missing (run make simulate)" }
        if {[catch {json::json2dict [nester::util::read_file $path]} simulation]} {
            error "$path is not JSON: $simulation"
        }
        if {![dict exists $simulation corners]} { error "$path has no corners" }
        set measured [dict get $simulation corners]
        set column simulated
        set output build/sim/$design.prediction.txt
    }
    lassign [predict::judge $corners [dict get $sizing predicted] $measured] rows misses

    set kinds {}
    foreach {figure bench name kind tolerance} $checks { dict set kinds $figure $kind }
    set lines [list [format "%-8s %-17s %12s %12s %9s  %s" corner figure predicted $column error verdict]]
    foreach row $rows {
        lassign $row corner figure want got error holds
        lappend lines [format "%-8s %-17s %12.4g %12.4g %9s  %s" $corner $figure $want $got \
            [predict::format_error [dict get $kinds $figure] $error] [expr {$holds ? "pass" : "FAIL"}]]
    }
    set text [join $lines \n]\n
    nester::util::write_file $output $text
    puts -nonewline $text
    if {[llength $misses]} { error "prediction misses: [join $misses {, }]" }
    return
}
