#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_crossings.tcl    benches at the crossings left out of the corners
# ---------------------------------------------------------------------------
# tclsh run_crossings.tcl ?extracted?, from the repository's root after make
# netlist, on the flat view of the schematic's netlist; with extracted, on build/extracted/hnmc_opamp.spice, which
# `signoff extract signoff/hnmc_opamp.toml hnmc_opamp` writes. The extracted
# netlist renumbers the devices, so its operating-point margins are not read.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require nester

set crossings {
    {name ff_hot_low  process ff vdd 1.08 temp 125}
    {name tt_bcs      process tt vdd 1.20 temp 27 res bcs cap bcs}
    {name tt_wcs      process tt vdd 1.20 temp 27 res wcs cap wcs}
    {name ss_bcs_hot  process ss vdd 1.08 temp 125 res bcs cap bcs}
    {name ss_bcs_cold process ss vdd 1.08 temp -40 res bcs cap bcs}
    {name ff_wcs_cold process ff vdd 1.32 temp -40 res wcs cap wcs}
    {name ff_wcs_hot  process ff vdd 1.32 temp 125 res wcs cap wcs}
}

set design hnmc_opamp
set extracted [expr {[lindex $argv 0] eq "extracted"}]
set sizing [nester::util::read_dict build/size/$design.tcl]
set celldict [dict get $sizing cells $design]
set settings [dict get $sizing benches]
set netlist [file normalize [expr {$extracted ? "build/extracted/$design.spice" : "build/spice/flat/$design.spice"}]]
if {![file isfile $netlist]} { error "$netlist is missing" }
set files [nester::simulate::bench_files build/benches]

# A bench holds the schematic's subcircuit, which the extracted one replaces
proc bench_deck {path} {
    global design extracted netlist
    set text [nester::util::read_file $path]
    if {!$extracted} { return $text }
    set start [string first "\n.subckt $design " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} { error "$path holds no subcircuit $design" }
    return "[string range $text 0 $start].include $netlist[string range $text [expr {$end + 6}] end]"
}
lassign [nester::classab::opened [nester::util::read_file $netlist] $design \
    [dict get $settings classab_nets] [dict get $settings selector_source]] text tail
set opened [file normalize build/study/crossings.opened.spice]
nester::util::write_file $opened $text

set jobs {}
foreach corner $crossings {
    set name [dict get $corner name]
    dict for {bench path} $files {
        lappend jobs [list cross-$bench-$name \
            [nester::simulate::at_corner [bench_deck $path] $corner] \
            [list -expect [dict get $nester::simulate::figures $bench]]]
    }
    lappend jobs [list cross-classab-$name \
        [nester::classab::deck $design [nester::simulate::header $corner] $opened $settings $tail] \
        [list -expect [nester::classab::printed]]]
    if {!$extracted} {
        lappend jobs [list cross-op-$name [nester::simulate::at_corner \
            [nester::simulate::op_deck $design $celldict $netlist $settings 0] $corner] {}]
    }
}
set results [nester::spice::run_many $jobs -jobs 6]

# Trim at every crossing, by the routine of the trim step
set lines {}
foreach corner $crossings {
    lappend lines {[[corner]]}
    dict for {key value} $corner {
        lappend lines [format "%-8s= %s" $key [expr {[string is double -strict $value] ? $value : "\"$value\""}]]
    }
    lappend lines ""
}
set corners_file [file normalize build/study/crossings.toml]
nester::util::write_file $corners_file [join $lines \n]
nester::cmd_trim $design -limits $corners_file -netlist $netlist -reference $netlist \
    -out [file normalize build/study/crossings_trim.json]
package require json
set trim [json::json2dict [nester::util::read_file build/study/crossings_trim.json]]
puts ""

puts [format "%-12s %8s %8s %8s %8s %7s %7s %8s %8s %8s %10s %8s %15s %15s" crossing gain_db ugf_mhz \
    pm_deg idd_ua low_mv high_mv cab_deg cab_db tail_mv iq_ua trim_pct held_mv diode_mv]
foreach corner $crossings {
    set name [dict get $corner name]
    set cab [nester::classab::summary [dict get $results cross-classab-$name]]
    set cab_pm [expr {[dict exists $cab classab_pm_deg] ? [format %.1f [dict get $cab classab_pm_deg]] : "none"}]
    if {$extracted} {
        set iq [dict get $trim corners $name untrimmed_ua]
        set held [list - {}]
        set exempt [list - {}]
    } else {
        set op [nester::simulate::margins $celldict [dict get $results cross-op-$name]]
        lassign [nester::simulate::least_exempt $op diode] diode diode_margin
        set iq [expr {1e6 * [dict get $results cross-op-$name id_[string tolower [dict get $settings iq_device]]]}]
        set held [list [format %.1f [expr {1000 * [dict get $op worst_margin]}]] [dict get $op worst_device]]
        set exempt [list [format %.1f [expr {1000 * $diode_margin}]] $diode]
    }
    puts [format "%-12s %8.1f %8.2f %8.1f %8.1f %7.1f %7.1f %8s %8.1f %8.1f %10.1f %8.1f %7s %-7s %7s %-7s" $name \
        [dict get $results cross-openloop-$name gain_db] \
        [expr {[dict get $results cross-openloop-$name ugf_hz] / 1e6}] \
        [dict get $results cross-loop-$name phase_margin_deg] \
        [dict get $results cross-supply-$name idd_ua] \
        [expr {1000 * [dict get $results cross-swing-$name low_v]}] \
        [expr {1000 * [dict get $results cross-swing-$name high_v]}] \
        $cab_pm [dict get $cab classab_loop_gain_db] [dict get $cab selector_tail_margin_mv] \
        $iq [dict get $trim corners $name error_pct] {*}$held {*}$exempt]
}
