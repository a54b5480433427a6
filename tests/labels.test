# ---------------------------------------------------------------------------
# labels.test    net label check on generated layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set checker   [file join $root checks labels.py]
set generator [file join $root tests cases labels_cases.py]
set cases     [file join $root build test-labels]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# An unset PYTHON_EXE is an error in every test that needs it, never a skip.
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# exit status and output of one run, printed to the log
proc run {script args} {
    set status 0
    if {[catch {exec [python] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "---- labels.py [join $args] (exit $status)"
    puts $output
    return [list $status $output]
}

# check run on a GDS in the case folder
proc check {gds args} {
    return [run $::checker [file join $::cases $gds] {*}$args]
}

# check run with PDK_ROOT set to a folder, or unset for an empty name
proc check_kit {kit gds args} {
    set saved [array get ::env PDK_ROOT]
    if {$kit eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) [file join $::cases $kit]
    }
    try {
        return [check $gds {*}$args]
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

# exit status and the verdict lines, without the case folder
proc verdict {result} {
    lassign $result status output
    set lines {}
    foreach line [split $output \n] {
        if {$line ne ""} {
            lappend lines [string map [list $::cases/ {}] $line]
        }
    }
    return [list $status {*}$lines]
}

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

test labels-generate {the case generator writes the test layouts} -body {
    file delete -force $cases
    lassign [run $generator $cases] status output
    list $status [file exists [file join $cases hierarchy.gds]] \
        [file exists [file join $cases kit_no_metal4_text ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
} -result {0 1 1}

# ---------------------------------------------------------------------------
# Labels in the top cell
# ---------------------------------------------------------------------------

test labels-top {nets labelled on Metal2 in the top cell pass} -body {
    verdict [check hierarchy.gds n1 n2]
} -result {0 {n1 ok on Metal2 at (5.000, 0.250)} {n2 ok on Metal2 at (5.000, 2.250)} {labels: 2 nets, 0 failed}}

test labels-metal4 {a net labelled on Metal4 passes} -body {
    verdict [check metal4.gds n1]
} -result {0 {n1 ok on Metal4 at (5.000, 0.250)} {labels: 1 nets, 0 failed}}

test labels-no-label {a net with no label fails} -body {
    verdict [check hierarchy.gds n1 n4]
} -result {1 {n1 ok on Metal2 at (5.000, 0.250)} {n4 FAIL no label in labels} {labels: 2 nets, 1 failed}}

test labels-subcell-only {a net labelled only inside a subcell fails} -body {
    verdict [check hierarchy.gds inner]
} -result {1 {inner FAIL no label in labels} {labels: 1 nets, 1 failed}}

test labels-other-metal {a Metal2 label over Metal3 only fails} -body {
    verdict [check stray.gds n3]
} -result {1 {n3 FAIL labelled in labels on no drawn metal} {labels: 1 nets, 1 failed}}

# ---------------------------------------------------------------------------
# Label at the metal edge
# ---------------------------------------------------------------------------

test labels-edge {a label on the metal's edge passes} -body {
    verdict [check edge_0p000.gds n1]
} -result {0 {n1 ok on Metal2 at (10.000, 0.250)} {labels: 1 nets, 0 failed}}

test labels-edge-grid {a label one database unit off the metal fails} -body {
    verdict [check edge_0p001.gds n1]
} -result {1 {n1 FAIL labelled in labels on no drawn metal} {labels: 1 nets, 1 failed}}

test labels-edge-off {a label 0.01 um off the metal fails} -body {
    verdict [check edge_0p010.gds n1]
} -result {1 {n1 FAIL labelled in labels on no drawn metal} {labels: 1 nets, 1 failed}}

# ---------------------------------------------------------------------------
# Several nets
# ---------------------------------------------------------------------------

test labels-fail-first {a failing net before a passing one is one failure} -body {
    verdict [check stray.gds n3 n1]
} -result {1 {n3 FAIL labelled in labels on no drawn metal} {n1 ok on Metal2 at (5.000, 0.250)} {labels: 2 nets, 1 failed}}

test labels-fail-second {a failing net after a passing one is one failure} -body {
    verdict [check stray.gds n1 n3]
} -result {1 {n1 ok on Metal2 at (5.000, 0.250)} {n3 FAIL labelled in labels on no drawn metal} {labels: 2 nets, 1 failed}}

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

test labels-missing-gds {a missing GDS fails} -body {
    lassign [check absent.gds n1] status output
    list $status [string match "labels: error: cannot read GDS *absent.gds*" $output]
} -result {2 1}

test labels-garbage-gds {a GDS of garbage bytes fails} -body {
    lassign [check garbage.gds n1] status output
    list $status [string match "labels: error: cannot read GDS *garbage.gds*" $output]
} -result {2 1}

test labels-two-tops {two top cells without --cell fail} -body {
    verdict [check two_tops.gds n1]
} -result {2 {labels: error: GDS two_tops.gds has 2 top cells, give --cell}}

test labels-two-tops-cell {two top cells with --cell pass} -body {
    verdict [check two_tops.gds n1 --cell labels]
} -result {0 {n1 ok on Metal2 at (5.000, 0.250)} {labels: 1 nets, 0 failed}}

test labels-no-pdk-root {a run without PDK_ROOT fails} -body {
    verdict [check_kit "" metal4.gds n1]
} -result {2 {labels: error: PDK_ROOT is not set, so the kit's layer properties cannot be found}}

test labels-layer-missing {layer properties without Metal4.text fail} -body {
    verdict [check_kit kit_no_metal4_text metal4.gds n1]
} -result {2 {labels: error: layer Metal4.text is missing from layer properties file kit_no_metal4_text/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

tcltest::cleanupTests
