# ---------------------------------------------------------------------------
# predict.tcl    sizer predictions against the schematic simulation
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
# Command
# ---------------------------------------------------------------------------

proc nester::cmd_predict {args} {
    variable predict::checks
    package require json
    set design [lindex $args 0]
    if {$design eq ""} { error "usage: laz-nester predict DESIGN" }
    set sizing [nester::util::read_dict build/size/$design.tcl]
    if {![dict exists $sizing predicted]} { error "build/size/$design.tcl holds no predictions" }
    set path build/sim/$design.json
    if {![file isfile $path]} { error "simulation $path is missing (run make simulate)" }
    if {[catch {json::json2dict [nester::util::read_file $path]} simulation]} {
        error "$path is not JSON: $simulation"
    }
    if {![dict exists $simulation corners]} { error "$path has no corners" }
    set corners [lmap corner [nester::util::corners signoff/$design.limits.toml] {
        dict get $corner name
    }]
    lassign [predict::judge $corners [dict get $sizing predicted] \
        [dict get $simulation corners]] rows misses

    set kinds {}
    foreach {figure bench name kind tolerance} $checks { dict set kinds $figure $kind }
    set lines [list [format "%-8s %-17s %12s %12s %9s  %s" corner figure predicted simulated error verdict]]
    foreach row $rows {
        lassign $row corner figure want got error holds
        lappend lines [format "%-8s %-17s %12.4g %12.4g %9s  %s" $corner $figure $want $got \
            [predict::format_error [dict get $kinds $figure] $error] [expr {$holds ? "pass" : "FAIL"}]]
    }
    set text [join $lines \n]\n
    nester::util::write_file build/sim/$design.prediction.txt $text
    puts -nonewline $text
    if {[llength $misses]} { error "prediction misses: [join $misses {, }]" }
    return
}
