# ---------------------------------------------------------------------------
# rules.test    latch-up and wide metal checks on generated layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tests cases rules_cases.py]
set cases     [file join $root build test-rules]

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
    puts "---- [file tail $script] [join $args] (exit $status)"
    puts $output
    return [list $status $output]
}

# check script of checks/ run on a GDS in the case folder
proc check {script gds args} {
    return [run [file join $::root checks $script] [file join $::cases $gds] {*}$args]
}

# check run with PDK_ROOT set to a folder, or unset for an empty name
proc check_kit {kit script gds args} {
    set saved [array get ::env PDK_ROOT]
    if {$kit eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) [file join $::cases $kit]
    }
    try {
        return [check $script $gds {*}$args]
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

test rules-generate {the case generator writes the test layouts} -body {
    file delete -force $cases
    lassign [run $generator $cases] status output
    list $status [file exists [file join $cases lu_two_ba.gds]] \
        [file exists [file join $cases wm_two_ba.gds]] \
        [file exists [file join $cases kit_no_metal3 ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
} -result {0 1 1 1}

# ---------------------------------------------------------------------------
# LU.b, reach of a substrate tie
# ---------------------------------------------------------------------------

test rules-lu-gap-19p990 {N+ reaching 19.99 um from the tie passes} -body {
    verdict [check latchup.py lu_gap_19p990.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-gap-20p000 {N+ reaching exactly 20 um from the tie passes} -body {
    verdict [check latchup.py lu_gap_20p000.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-gap-20p010 {N+ reaching 20.01 um from the tie fails on the part beyond} -body {
    verdict [check latchup.py lu_gap_20p010.gds]
} -result {1 {LU.b N+ from (21.000, 0.000) to (21.010, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-diagonal-19p990 {N+ reaching 19.99 um along the diagonal passes} -body {
    verdict [check latchup.py lu_diagonal_19p990.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-diagonal-20p010 {N+ reaching 20.01 um along the diagonal passes, as the kit's grown tie reaches 20.02 um there} -body {
    verdict [check latchup.py lu_diagonal_20p010.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-diagonal-20p050 {N+ reaching 20.05 um along the diagonal fails} -body {
    verdict [check latchup.py lu_diagonal_20p050.gds]
} -result {1 {LU.b N+ from (15.142, 15.142) to (15.177, 15.177) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-strip {an N+ strip from 15 to 25 um off the tie fails on its far part, which the kit's deck passes} -body {
    verdict [check latchup.py lu_strip.gds]
} -result {1 {LU.b N+ from (21.000, 0.000) to (26.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-in-nwell {n-Activ in NWell far from the tie passes} -body {
    verdict [check latchup.py lu_in_nwell.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-pwell-block {n-Activ under PWell:block far from the tie passes} -body {
    verdict [check latchup.py lu_pwell_block.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-nsd-block {Activ under nSD:block far from the tie passes} -body {
    verdict [check latchup.py lu_nsd_block.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-tie-in-nwell {p+ Activ in NWell is no tie} -body {
    verdict [check latchup.py lu_tie_in_nwell.gds]
} -result {1 {LU.b N+ from (6.000, 0.000) to (7.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-tie-pwell-block {p+ Activ under PWell:block is no tie} -body {
    verdict [check latchup.py lu_tie_pwell_block.gds]
} -result {1 {LU.b N+ from (6.000, 0.000) to (7.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-tie-bare {a tie without Cont and Metal1 counts, as in the kit's LU.b} -body {
    verdict [check latchup.py lu_tie_bare.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-no-tie {N+ without any tie fails} -body {
    verdict [check latchup.py lu_no_tie.gds]
} -result {1 {LU.b N+ from (0.000, 0.000) to (1.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

test rules-lu-tie-only {a tie without N+ passes} -body {
    verdict [check latchup.py lu_tie_only.gds]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-lu-two-ab {two far N+ squares, the nearer on the left, both fail} -body {
    verdict [check latchup.py lu_two_ab.gds]
} -result {1 {LU.b N+ from (-25.000, 0.000) to (-24.000, 1.000) is farther than 20 um from a substrate tie} {LU.b N+ from (30.000, 0.000) to (31.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 2 violations}}

test rules-lu-two-ba {two far N+ squares, the nearer on the right, both fail} -body {
    verdict [check latchup.py lu_two_ba.gds]
} -result {1 {LU.b N+ from (-30.000, 0.000) to (-29.000, 1.000) is farther than 20 um from a substrate tie} {LU.b N+ from (25.000, 0.000) to (26.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 2 violations}}

test rules-lu-hierarchy {N+ of a placed subcell is measured in the top cell} -body {
    verdict [check latchup.py lu_hierarchy.gds]
} -result {1 {LU.b N+ from (21.500, 0.000) to (22.500, 1.000) is farther than 20 um from a substrate tie} {latchup: 2 cells, 1 violations}}

test rules-lu-subcell {the subcell alone has no tie} -body {
    verdict [check latchup.py lu_hierarchy.gds --cell nmos_cell]
} -result {1 {LU.b N+ from (0.000, 0.000) to (1.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}}

# ---------------------------------------------------------------------------
# M1.e and Mn.e, spacing beside wide lines
# ---------------------------------------------------------------------------

test rules-m2-gap-0p240 {0.24 um beside a 0.40 um Metal2 line over 2 um passes} -body {
    verdict [check wide_metal.py m2_gap_0p240.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m2-gap-0p230 {0.23 um beside a 0.40 um Metal2 line over 2 um fails} -body {
    verdict [check wide_metal.py m2_gap_0p230.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-m2-width-0p390 {0.23 um beside a Metal2 line of exactly 0.39 um passes} -body {
    verdict [check wide_metal.py m2_width_0p390.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m2-width-0p400 {0.23 um beside a Metal2 line of 0.40 um fails} -body {
    verdict [check wide_metal.py m2_width_0p400.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-m2-run-1p000 {0.23 um beside a wide Metal2 line over exactly 1 um passes} -body {
    verdict [check wide_metal.py m2_run_1p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m2-run-1p010 {0.23 um beside a wide Metal2 line over 1.01 um fails} -body {
    verdict [check wide_metal.py m2_run_1p010.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 0.505), least 0.24 um beside a line wider than 0.39 um over a run of 1.010 um} {wide metal: 1 cells, 1 violations}}

test rules-m1-gap-0p220 {0.22 um beside a 0.31 um Metal1 line passes} -body {
    verdict [check wide_metal.py m1_gap_0p220.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m1-gap-0p210 {0.21 um beside a 0.31 um Metal1 line fails} -body {
    verdict [check wide_metal.py m1_gap_0p210.gds]
} -result {1 {M1.e Metal1 space 0.210 um at (0.415, 1.000), least 0.22 um beside a line wider than 0.3 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-m1-width-0p300 {0.21 um beside a Metal1 line of exactly 0.30 um passes} -body {
    verdict [check wide_metal.py m1_width_0p300.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m1-width-0p310 {0.21 um beside a Metal1 line of 0.31 um fails} -body {
    verdict [check wide_metal.py m1_width_0p310.gds]
} -result {1 {M1.e Metal1 space 0.210 um at (0.415, 1.000), least 0.22 um beside a line wider than 0.3 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-m1-run-1p000 {0.21 um beside a wide Metal1 line over exactly 1 um passes} -body {
    verdict [check wide_metal.py m1_run_1p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m1-run-1p010 {0.21 um beside a wide Metal1 line over 1.01 um fails} -body {
    verdict [check wide_metal.py m1_run_1p010.gds]
} -result {1 {M1.e Metal1 space 0.210 um at (0.415, 0.505), least 0.22 um beside a line wider than 0.3 um over a run of 1.010 um} {wide metal: 1 cells, 1 violations}}

test rules-each-metal {one violation on each of Metal1 to Metal5 fails once each} -body {
    verdict [check wide_metal.py each_metal.gds]
} -result {1 {M1.e Metal1 space 0.210 um at (0.415, 1.000), least 0.22 um beside a line wider than 0.3 um over a run of 2.000 um} {M2.e Metal2 space 0.230 um at (10.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {M3.e Metal3 space 0.230 um at (20.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {M4.e Metal4 space 0.230 um at (30.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {M5.e Metal5 space 0.230 um at (40.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 5 violations}}

test rules-m2-two-wide {two 0.40 um Metal2 lines 0.23 um apart fail once, which the kit's deck misses} -body {
    verdict [check wide_metal.py m2_two_wide.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-m2-notch {a 0.23 um notch beside the wide part of one Metal2 shape fails} -body {
    verdict [check wide_metal.py m2_notch.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-wm-two-ab {two Metal2 violations, the closer on the left, both fail} -body {
    verdict [check wide_metal.py wm_two_ab.gds]
} -result {1 {M2.e Metal2 space 0.220 um at (0.510, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {M2.e Metal2 space 0.230 um at (10.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 2 violations}}

test rules-wm-two-ba {two Metal2 violations, the closer on the right, both fail} -body {
    verdict [check wide_metal.py wm_two_ba.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {M2.e Metal2 space 0.220 um at (10.510, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 2 violations}}

test rules-wm-hierarchy {a violation in a placed subcell is placed in the top cell} -body {
    verdict [check wide_metal.py wm_hierarchy.gds]
} -result {1 {M2.e Metal2 space 0.230 um at (100.515, 51.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 2 cells, 1 violations}}

# ---------------------------------------------------------------------------
# M1.f and Mn.f, 0.6 um beside lines and runs of 10 um
# ---------------------------------------------------------------------------

test rules-m2-wide-gap-0p600 {0.60 um beside a 10.01 um Metal2 line over 10.01 um passes} -body {
    verdict [check wide_metal.py m2_wide_gap_0p600.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m2-wide-gap-0p590 {0.59 um beside a 10.01 um Metal2 line over 10.01 um fails} -body {
    verdict [check wide_metal.py m2_wide_gap_0p590.gds]
} -result {1 {M2.f Metal2 space 0.590 um at (10.305, 5.005), least 0.6 um beside a line wider than 10 um over a run of 10.010 um} {wide metal: 1 cells, 1 violations}}

test rules-m2-wide-width-10p000 {0.59 um beside a Metal2 line of exactly 10 um passes} -body {
    verdict [check wide_metal.py m2_wide_width_10p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m2-wide-run-10p000 {0.59 um beside a 10.01 um Metal2 line over exactly 10 um passes} -body {
    verdict [check wide_metal.py m2_wide_run_10p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-m1-wide-gap-0p590 {0.59 um beside a 10.01 um Metal1 line fails} -body {
    verdict [check wide_metal.py m1_wide_gap_0p590.gds]
} -result {1 {M1.f Metal1 space 0.590 um at (10.305, 5.005), least 0.6 um beside a line wider than 10 um over a run of 10.010 um} {wide metal: 1 cells, 1 violations}}

test rules-m5-wide-gap-0p590 {0.59 um beside a 10.01 um Metal5 line fails} -body {
    verdict [check wide_metal.py m5_wide_gap_0p590.gds]
} -result {1 {M5.f Metal5 space 0.590 um at (10.305, 5.005), least 0.6 um beside a line wider than 10 um over a run of 10.010 um} {wide metal: 1 cells, 1 violations}}

# ---------------------------------------------------------------------------
# TM2.bR, 5 um beside TopMetal2 lines of 5 um over 50 um
# ---------------------------------------------------------------------------

test rules-tm2-gap-5p000 {5.00 um beside a 5.01 um TopMetal2 line over 50.01 um passes} -body {
    verdict [check wide_metal.py tm2_gap_5p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-tm2-gap-4p990 {4.99 um beside a 5.01 um TopMetal2 line over 50.01 um fails} -body {
    verdict [check wide_metal.py tm2_gap_4p990.gds]
} -result {1 {TM2.bR TopMetal2 space 4.990 um at (7.505, 25.005), least 5 um beside a line wider than 5 um over a run of 50.010 um} {wide metal: 1 cells, 1 violations}}

test rules-tm2-width-5p000 {4.99 um beside a TopMetal2 line of exactly 5 um passes} -body {
    verdict [check wide_metal.py tm2_width_5p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-tm2-run-50p000 {4.99 um beside a 5.01 um TopMetal2 line over exactly 50 um passes} -body {
    verdict [check wide_metal.py tm2_run_50p000.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

test rules-tm2-inductor {a wide TopMetal2 line under IND is no wide line, as in the kit's TM2.bR} -body {
    verdict [check wide_metal.py tm2_inductor.gds]
} -result {0 {wide metal: 1 cells, 0 violations}}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

test rules-lu-two-tops {two top cells without --cell fail the latch-up check} -body {
    verdict [check latchup.py lu_two_tops.gds]
} -result {2 {latchup: error: GDS lu_two_tops.gds has 2 top cells, give --cell}}

test rules-lu-two-tops-cell {two top cells with --cell pass the latch-up check} -body {
    verdict [check latchup.py lu_two_tops.gds --cell latchup]
} -result {0 {latchup: 1 cells, 0 violations}}

test rules-wm-two-tops {two top cells without --cell fail the wide metal check} -body {
    verdict [check wide_metal.py wm_two_tops.gds]
} -result {2 {wide metal: error: GDS wm_two_tops.gds has 2 top cells, give --cell}}

test rules-wm-two-tops-cell {the spare top cell given by --cell fails} -body {
    verdict [check wide_metal.py wm_two_tops.gds --cell spare]
} -result {1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}}

test rules-lu-missing-cell {a --cell that is not in the GDS fails the latch-up check} -body {
    verdict [check latchup.py lu_hierarchy.gds --cell absent_cell]
} -result {2 {latchup: error: GDS lu_hierarchy.gds has no cell absent_cell}}

test rules-wm-missing-cell {a --cell that is not in the GDS fails the wide metal check} -body {
    verdict [check wide_metal.py wm_hierarchy.gds --cell absent_cell]
} -result {2 {wide metal: error: GDS wm_hierarchy.gds has no cell absent_cell}}

test rules-lu-empty {an empty top cell fails the latch-up check} -body {
    verdict [check latchup.py empty.gds]
} -result {2 {latchup: error: cell empty of GDS empty.gds has no shapes}}

test rules-wm-empty {an empty top cell fails the wide metal check} -body {
    verdict [check wide_metal.py empty.gds]
} -result {2 {wide metal: error: cell empty of GDS empty.gds has no shapes}}

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

test rules-lu-missing-gds {a missing GDS fails the latch-up check} -body {
    lassign [check latchup.py absent.gds] status output
    list $status [string match "latchup: error: cannot read GDS *absent.gds*" $output]
} -result {2 1}

test rules-wm-missing-gds {a missing GDS fails the wide metal check} -body {
    lassign [check wide_metal.py absent.gds] status output
    list $status [string match "wide metal: error: cannot read GDS *absent.gds*" $output]
} -result {2 1}

test rules-lu-garbage-gds {a GDS of garbage bytes fails the latch-up check} -body {
    lassign [check latchup.py garbage.gds] status output
    list $status [string match "latchup: error: cannot read GDS *garbage.gds*" $output]
} -result {2 1}

test rules-wm-garbage-gds {a GDS of garbage bytes fails the wide metal check} -body {
    lassign [check wide_metal.py garbage.gds] status output
    list $status [string match "wide metal: error: cannot read GDS *garbage.gds*" $output]
} -result {2 1}

test rules-lu-no-gds-argument {a latch-up run without a GDS fails} -body {
    lindex [run [file join $root checks latchup.py]] 0
} -result 2

test rules-wm-no-gds-argument {a wide metal run without a GDS fails} -body {
    lindex [run [file join $root checks wide_metal.py]] 0
} -result 2

test rules-lu-no-pdk-root {a latch-up run without PDK_ROOT fails} -body {
    verdict [check_kit "" latchup.py lu_no_tie.gds]
} -result {2 {latchup: error: PDK_ROOT is not set, so the kit's layer properties cannot be found}}

test rules-wm-no-pdk-root {a wide metal run without PDK_ROOT fails} -body {
    verdict [check_kit "" wide_metal.py m2_gap_0p230.gds]
} -result {2 {wide metal: error: PDK_ROOT is not set, so the kit's layer properties cannot be found}}

test rules-lu-no-layer-file {a kit folder without layer properties fails the latch-up check} -body {
    verdict [check_kit nokit latchup.py lu_no_tie.gds]
} -result {2 {latchup: error: cannot read layer properties file nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: No such file or directory}}

test rules-wm-no-layer-file {a kit folder without layer properties fails the wide metal check} -body {
    verdict [check_kit nokit wide_metal.py m2_gap_0p230.gds]
} -result {2 {wide metal: error: cannot read layer properties file nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: No such file or directory}}

test rules-lu-small-kit {the small layer properties serve the latch-up check} -body {
    list [verdict [check_kit kit_small latchup.py lu_no_tie.gds]] \
        [verdict [check_kit kit_small latchup.py lu_tie_only.gds]]
} -result {{1 {LU.b N+ from (0.000, 0.000) to (1.000, 1.000) is farther than 20 um from a substrate tie} {latchup: 1 cells, 1 violations}} {0 {latchup: 1 cells, 0 violations}}}

test rules-wm-small-kit {the small layer properties serve the wide metal check} -body {
    list [verdict [check_kit kit_small wide_metal.py m2_gap_0p230.gds]] \
        [verdict [check_kit kit_small wide_metal.py m2_gap_0p240.gds]]
} -result {{1 {M2.e Metal2 space 0.230 um at (0.515, 1.000), least 0.24 um beside a line wider than 0.39 um over a run of 2.000 um} {wide metal: 1 cells, 1 violations}} {0 {wide metal: 1 cells, 0 violations}}}

test rules-lu-layer-missing {layer properties without pSD.drawing fail the latch-up check} -body {
    verdict [check_kit kit_no_psd latchup.py lu_tie_only.gds]
} -result {2 {latchup: error: layer pSD.drawing is missing from layer properties file kit_no_psd/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

test rules-wm-layer-missing {layer properties without Metal3.drawing fail the wide metal check} -body {
    verdict [check_kit kit_no_metal3 wide_metal.py m2_gap_0p240.gds]
} -result {2 {wide metal: error: layer Metal3.drawing is missing from layer properties file kit_no_metal3/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

test rules-lu-garbled-layer-file {garbled layer properties fail the latch-up check} -body {
    lassign [check_kit kit_garbled latchup.py lu_tie_only.gds] status output
    list $status [string match "latchup: error: layer properties file *kit_garbled/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp is not well-formed XML: *" $output]
} -result {2 1}

test rules-wm-garbled-layer-file {garbled layer properties fail the wide metal check} -body {
    lassign [check_kit kit_garbled wide_metal.py m2_gap_0p240.gds] status output
    list $status [string match "wide metal: error: layer properties file *kit_garbled/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp is not well-formed XML: *" $output]
} -result {2 1}

tcltest::cleanupTests
