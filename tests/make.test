# ---------------------------------------------------------------------------
# make.test    flow steps stop on a missing input; fresh make and sign-off
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# A copy of the sources without build/, so every built input is missing.
set copy [file join $root build test-make]
file delete -force $copy
exec rsync -a --exclude /build --exclude /.git $root/ $copy/

proc nester_read {path} {
    set handle [open $path]
    try { return [read $handle] } finally { close $handle }
}

proc step {target} {
    global copy
    set status [catch {exec make -C $copy $target 2>@1} output]
    return [list $status [file exists $copy/build/[dict get {
        schematic xschem netlist spice layout gds check-rings gds size size lef lef svg svg
        simulate sim predict sim/hnmc_opamp.prediction.txt views views
    } $target]]]
}

test make-schematic-without-sizing {} -body {
    step schematic
} -result {1 0}

test make-netlist-without-schematic {} -body {
    step netlist
} -result {1 0}

test make-layout-without-sizing {} -body {
    step layout
} -result {1 0}

test make-lef-without-layout {} -body {
    step lef
} -result {1 0}

test make-svg-without-schematic {} -body {
    step svg
} -result {1 0}

test make-check-rings-without-layout {} -body {
    step check-rings
} -result {1 0}

test make-simulate-without-netlist {} -body {
    step simulate
} -result {1 0}

test make-predict-without-simulation {} -body {
    step predict
} -result {1 0}

test make-views-without-signoff {} -body {
    step views
} -result {1 0}

test make-views-check-without-views {} -body {
    list [catch {exec make -C $copy views-check 2>@1} output] [string match "*views-check: build/*is missing or differs*" $output]
} -result {1 1}

test make-size-without-tables {} -body {
    set status [catch {exec make -C $copy size 2>@1} output]
    list $status [file exists $copy/build/size/hnmc_opamp.tcl]
} -result {1 0}

# A fresh make followed by make signoff, as the README gives them. Every
# planted fault must be caught or stand in signoff/pending, and none may
# fail for want of a file that make left out, which sign-off reports as a
# command that fails without the fault.
test make-then-signoff-faults {} -body {
    package require json
    set fresh [file join $root build test-make-fresh]
    file delete -force $fresh
    exec rsync -a --exclude /build --exclude /.git $root/ $fresh/
    set log [file join $root build test-make-fresh.log]
    set status [catch {exec make -C $fresh >& $log} message]
    if {$status} { error "make failed, see $log" }
    catch {exec make -C $fresh signoff >>& $log}
    set path [file join $fresh build signoff hnmc_opamp report.json]
    if {![file isfile $path]} { error "make signoff wrote no $path, see $log" }
    set report [json::json2dict [nester_read $path]]
    if {![dict exists $report checks faults items]} { error "$path has no faults section" }
    set items [dict get $report checks faults items]
    set missed [lmap item $items {
        set text [dict get $item text]
        if {![string match "*command fails without the fault*" $text] &&
                ([dict get $item status] eq "pass" || [dict exists $item pending])} continue
        list [dict get $item name] [dict get $item status] $text
    }]
    list [expr {[llength $items] > 0}] $missed
} -result {1 {}}

cleanupTests
