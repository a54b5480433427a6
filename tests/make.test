# ---------------------------------------------------------------------------
# make.test    flow steps stop on a missing input
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# A copy of the sources without build/, so every built input is missing.
set copy [file join $root build test-make]
file delete -force $copy
exec rsync -a --exclude /build --exclude /.git $root/ $copy/

proc step {target} {
    global copy
    set status [catch {exec make -C $copy $target 2>@1} output]
    return [list $status [file exists $copy/build/[dict get {
        schematic xschem netlist spice layout gds check-rings gds size size
        simulate sim predict sim/hnmc_opamp.prediction.txt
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

test make-check-rings-without-layout {} -body {
    step check-rings
} -result {1 0}

test make-simulate-without-netlist {} -body {
    step simulate
} -result {1 0}

test make-predict-without-simulation {} -body {
    step predict
} -result {1 0}

test make-size-without-tables {} -body {
    set status [catch {exec make -C $copy size 2>@1} output]
    list $status [file exists $copy/build/size/hnmc_opamp.tcl]
} -result {1 0}

cleanupTests
