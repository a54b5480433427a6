#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_classab.tcl    class-AB loop bench of a sized netlist at every corner
# ---------------------------------------------------------------------------
# tclsh run_classab.tcl SIZING NETLIST RUNPREFIX

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require nester

lassign $argv sizing netlist prefix
if {$prefix eq ""} { error "usage: run_classab.tcl SIZING NETLIST RUNPREFIX" }
set settings [dict get [nester::util::read_dict $sizing] benches]
lassign [nester::classab::opened [nester::util::read_file $netlist] hnmc_opamp \
    [dict get $settings classab_nets] [dict get $settings selector_source]] text tail
set opened [file normalize $prefix.opened.spice]
nester::util::write_file $opened $text

set corners [nester::util::corners [file join $here .. .. .. signoff hnmc_opamp.limits.toml]]
set jobs {}
foreach corner $corners {
    lappend jobs [list [file tail $prefix]-[dict get $corner name] \
        [nester::classab::deck hnmc_opamp [nester::simulate::header $corner] $opened $settings $tail] \
        [list -expect [nester::classab::printed]]]
}
set results [nester::spice::run_many $jobs -jobs 6]
puts [format "%-8s %8s %8s %8s %10s" corner idle source sink tail_mv]
foreach corner $corners {
    set r [dict get $results [file tail $prefix]-[dict get $corner name]]
    puts [format "%-8s %8.1f %8.1f %8.1f %10.0f" [dict get $corner name] \
        [dict get $r pm_idle] [dict get $r pm_source] [dict get $r pm_sink] [dict get $r tail_idle]]
}
