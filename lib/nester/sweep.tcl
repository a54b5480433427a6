# ---------------------------------------------------------------------------
# sweep.tcl    sizing of nearby specifications
# ---------------------------------------------------------------------------
# Each specification of a sweep file changes some values of the design's
# spec.tcl. It is sized, and if the sizer takes it, its schematic is
# simulated at tt and its predictions held as `predict` holds them. Each
# runs in its own folder under build/sweep, which has the project's
# Makefile, its own copy of the command and the spec, and links to the
# package, the limits and the gm/ID tables, so the flow's steps run there
# unchanged and write their runs there.

namespace eval nester::sweep {
    variable corners {tt}
    variable entry_keys {changes expect}
    variable expected {sized refused}
}

# ---------------------------------------------------------------------------
# Sweep file
# ---------------------------------------------------------------------------

# The specifications of a sweep file: a dict {NAME {changes {KEY VALUE ..}
# ?expect sized|refused?}}. A key of a section of the spec is written
# SECTION.KEY. Every key must name a value that SPEC has.
proc nester::sweep::read {path spec} {
    variable entry_keys
    variable expected
    set file [nester::util::read_dict $path]
    if {![dict exists $file specs]} { error "$path has no specs" }
    set specs [dict get $file specs]
    if {[catch {dict size $specs}] || ![dict size $specs]} { error "$path: specs is not a dict of specifications" }
    dict for {name entry} $specs {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "$path: '$name' is not a specification name" }
        if {[catch {dict size $entry}]} { error "$path: $name is not a dict" }
        dict for {key value} $entry {
            if {$key ni $entry_keys} { error "$path: $name has an unknown key $key" }
        }
        if {![dict exists $entry changes]} { error "$path: $name has no changes" }
        if {[catch {dict size [dict get $entry changes]}]} { error "$path: the changes of $name are not a dict" }
        if {[dict exists $entry expect] && [dict get $entry expect] ni $expected} {
            error "$path: $name expects '[dict get $entry expect]', not one of $expected"
        }
        apply_changes $spec [dict get $entry changes] "$path: $name"
    }
    return $specs
}

# SPEC with CHANGES made. A change of a value that SPEC does not have, or
# to something other than a number, is an error named after WHERE.
proc nester::sweep::apply_changes {spec changes where} {
    dict for {key value} $changes {
        set path [split $key .]
        if {![dict exists $spec {*}$path]} { error "$where: the spec has no $key" }
        if {![nester::util::is_number $value]} { error "$where: $key '$value' is not a number" }
        dict set spec {*}$path $value
    }
    return $spec
}

# ---------------------------------------------------------------------------
# Work folder
# ---------------------------------------------------------------------------

# The folder of one specification, with SPEC as designs/DESIGN/spec.tcl
proc nester::sweep::folder {dir design spec} {
    file delete -force $dir
    file mkdir [file join $dir bin] [file join $dir lib nester] [file join $dir build] \
        [file join $dir designs $design]
    set root $nester::root
    file copy [file join $root bin laz-nester] [file join $dir bin laz-nester]
    foreach path [glob -directory [file join $root lib nester] -tails *] {
        file link -symbolic [file join $dir lib nester $path] [file join $root lib nester $path]
    }
    foreach {link target} [list Makefile Makefile signoff signoff build/gmid build/gmid] {
        file link -symbolic [file join $dir $link] [file join $root $target]
    }
    set text "# spec.tcl    $design as changed by laz-nester sweep\n"
    dict for {key value} $spec { append text [list $key $value] \n }
    nester::util::write_file [file join $dir designs $design spec.tcl] $text
    return $dir
}

# Runs COMMAND in DIR, with its output in LOG. Returns {CODE OUTPUT}.
proc nester::sweep::run {dir log command} {
    set code [catch {exec -ignorestderr sh -c "cd [list $dir] && $command" >& $log}]
    return [list $code [nester::util::read_file $log]]
}

# The reason that the size step printed for a refusal, or "" when it
# failed otherwise
proc nester::sweep::refusal {output} {
    if {[regexp -line {^laz-nester size: refused: (.*)$} $output -> reason]} { return $reason }
    return ""
}

# Gate, MIM and resistor area of the amplifier's devices in um2: the drawn
# area of its parts, not of a layout
proc nester::sweep::device_area {devices} {
    set area 0.0
    dict for {name device} $devices {
        switch -- [dict get $device model] {
            sg13_lv_nmos - sg13_lv_pmos {
                set area [expr {$area + [dict get $device units] * [dict get $device w] * [dict get $device l]}]
            }
            cap_cmim - rppd {
                set units [expr {[dict exists $device units] ? [dict get $device units] : 1}]
                set area [expr {$area + $units * [dict get $device w] * [dict get $device l]}]
            }
        }
    }
    return $area
}

# ---------------------------------------------------------------------------
# One specification
# ---------------------------------------------------------------------------

# Sizes, netlists and simulates one specification in DIR. Returns a dict:
# status sized or refused, reason, and for a sized one the predicted and
# simulated figures at tt, the supply current, the device area and the
# prediction misses. A step that fails without a refusal is an error.
proc nester::sweep::one {dir design} {
    variable corners
    lassign [run $dir [file join $dir size.log] "make size DESIGN=$design"] code output
    if {$code} {
        set reason [refusal $output]
        if {$reason eq ""} { error "$dir: the size step failed without a refusal (see $dir/size.log)" }
        return [dict create status refused reason $reason]
    }
    set steps "make schematic netlist DESIGN=$design && tclsh bin/laz-nester simulate $design -corners [list $corners]"
    lassign [run $dir [file join $dir flow.log] $steps] code output
    if {$code} { error "$dir: the flow failed after sizing (see $dir/flow.log)" }

    package require json
    set sizing [nester::util::read_dict [file join $dir build size $design.tcl]]
    set simulation [json::json2dict [nester::util::read_file [file join $dir build sim $design.json]]]
    set measured [dict get $simulation corners]
    lassign [nester::predict::judge $corners [dict get $sizing predicted] $measured] rows misses
    set tt [lindex $corners 0]
    return [dict create status sized reason {} \
        ugf_predicted [dict get $sizing predicted $tt ugf_hz] \
        ugf_simulated [dict get $measured $tt openloop ugf_hz] \
        pm_predicted [dict get $sizing predicted $tt phase_margin_deg] \
        pm_simulated [dict get $measured $tt loop phase_margin_deg] \
        idd_ua [dict get $measured $tt supply idd_ua] \
        margin_6 [dict get $sizing dimensioning margin_6] \
        area_um2 [device_area [dict get $sizing cells $design devices]] \
        misses $misses]
}

# One line of the sweep's table
proc nester::sweep::line {name result} {
    if {[dict get $result status] eq "refused"} {
        return [format "%-10s refused  %s" $name [dict get $result reason]]
    }
    set verdict [expr {[llength [dict get $result misses]] ? "misses [join [dict get $result misses] {, }]" : "predictions hold"}]
    return [format "%-10s sized    UGF %.2f / %.2f MHz, PM %.1f / %.1f deg, IDD %.0f uA, devices %.0f um2, margin_6 %s, %s" \
        $name [expr {1e-6 * [dict get $result ugf_predicted]}] [expr {1e-6 * [dict get $result ugf_simulated]}] \
        [dict get $result pm_predicted] [dict get $result pm_simulated] [dict get $result idd_ua] \
        [dict get $result area_um2] [dict get $result margin_6] $verdict]
}

# The failures of a sweep: a sized specification whose predictions miss,
# and one whose outcome is not the one that it expects
proc nester::sweep::failures {specs results} {
    set failures {}
    dict for {name entry} $specs {
        set status [dict get $results $name status]
        if {[dict exists $entry expect] && [dict get $entry expect] ne $status} {
            lappend failures "$name is $status, not [dict get $entry expect]"
        }
        if {$status eq "sized" && [llength [dict get $results $name misses]]} {
            lappend failures "$name misses its predictions: [join [dict get $results $name misses] {, }]"
        }
    }
    return $failures
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc nester::cmd_sweep {args} {
    set usage "usage: laz-nester sweep DESIGN ?-file FILE? ?-only NAMES?"
    set design [lindex $args 0]
    if {$design eq ""} { error $usage }
    set options [nester::util::options [lrange $args 1 end] \
        [dict create -file designs/$design/sweep.tcl -only {}] $usage]
    set spec [nester::util::read_dict designs/$design/spec.tcl]
    set specs [sweep::read [dict get $options -file] $spec]
    foreach name [dict get $options -only] {
        if {![dict exists $specs $name]} { error "the sweep has no specification $name" }
    }
    if {[llength [dict get $options -only]]} {
        set specs [dict filter $specs script {name entry} { expr {$name in [dict get $options -only]} }]
    }
    # Every folder links the tables of the locked corners, built here once
    nester::gmid::ensure [nester::gmid::corner_tables signoff/$design.limits.toml]
    set results {}
    set lines {}
    dict for {name entry} $specs {
        set dir [sweep::folder [file normalize build/sweep/$name] $design \
            [sweep::apply_changes $spec [dict get $entry changes] $name]]
        dict set results $name [sweep::one $dir $design]
        set line [sweep::line $name [dict get $results $name]]
        puts $line
        lappend lines $line
    }
    nester::util::write_file build/sweep/$design.txt [join $lines \n]\n
    set failures [sweep::failures $specs $results]
    if {[llength $failures]} { error "sweep: [join $failures {; }]" }
    return
}
