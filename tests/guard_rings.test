# ---------------------------------------------------------------------------
# guard_rings.test    guard ring check on generated layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set checker   [file join $root checks guard_rings.py]
set generator [file join $root tests cases rings_cases.py]
set cases     [file join $root build test-rings]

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
    puts "---- guard_rings.py [join $args] (exit $status)"
    puts $output
    return [list $status $output]
}

# check run on files in the case folder
proc check {gds groups args} {
    set gds    [file join $::cases $gds]
    set groups [file join $::cases $groups]
    return [run $::checker $gds $groups {*}$args]
}

# check run with PDK_ROOT set to a folder, or unset for an empty name
proc check_kit {kit gds groups} {
    set saved [array get ::env PDK_ROOT]
    if {$kit eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) [file join $::cases $kit]
    }
    try {
        return [check $gds $groups]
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

test guard_rings-generate {the case generator writes the test layouts} -body {
    file delete -force $cases
    lassign [run $generator $cases] status output
    list $status [file exists [file join $cases ptap_closed.gds]] \
        [file exists [file join $cases two_ba.groups]] \
        [file exists [file join $cases kit_no_psd ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
} -result {0 1 1 1}

# ---------------------------------------------------------------------------
# Closed rings
# ---------------------------------------------------------------------------

test guard_rings-closed-ptap {a closed ptap ring passes} -body {
    verdict [check ptap_closed.gds ptap.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-closed-ntap {a closed ntap ring in NWell passes} -body {
    verdict [check ntap_closed.gds ntap.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-abutted {a ring of four abutting strips passes} -body {
    verdict [check ptap_abutted.gds ptap.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-comments {comments and blank lines are skipped} -body {
    verdict [check ptap_closed.gds commented.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-hierarchy {a ring in a placed subcell is found} -body {
    verdict [check hierarchy.gds hierarchy.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-cell {--cell checks the named cell in its own coordinates} -body {
    verdict [check hierarchy.gds ptap.groups --cell ring_cell]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

# ---------------------------------------------------------------------------
# Gaps
# ---------------------------------------------------------------------------

test guard_rings-gap-default {one grid step of gap fails at the default} -body {
    verdict [check ptap_gap_0p005.gds ptap.groups]
} -result {1 {pair FAIL ptap ring open, widest gap 0.005 um, allowed 0.000 um, near (10.002, 0.150)} {guard rings: 1 groups, 1 failed}}

test guard_rings-gap-under {a gap just under --max-gap passes} -body {
    verdict [check ptap_gap_0p295.gds ptap.groups --max-gap 0.3]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-gap-equal {a gap of exactly --max-gap passes} -body {
    verdict [check ptap_gap_0p300.gds ptap.groups --max-gap 0.3]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-gap-over {a gap just over --max-gap fails} -body {
    verdict [check ptap_gap_0p305.gds ptap.groups --max-gap 0.3]
} -result {1 {pair FAIL ptap ring open, widest gap 0.305 um, allowed 0.300 um, near (10.152, 0.150)} {guard rings: 1 groups, 1 failed}}

test guard_rings-side-gap-under {a gap in a vertical side just under --max-gap passes} -body {
    verdict [check ptap_side_gap_0p295.gds ptap.groups --max-gap 0.3]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-side-gap-over {a gap in a vertical side just over --max-gap fails} -body {
    verdict [check ptap_side_gap_0p305.gds ptap.groups --max-gap 0.3]
} -result {1 {pair FAIL ptap ring open, widest gap 0.305 um, allowed 0.300 um, near (0.150, 7.152)} {guard rings: 1 groups, 1 failed}}

test guard_rings-widest-second {the wider of two gaps is named when it comes second} -body {
    verdict [check ptap_gaps_narrow_first.gds ptap.groups]
} -result {1 {pair FAIL ptap ring open, widest gap 0.600 um, allowed 0.000 um, near (14.300, 0.150)} {guard rings: 1 groups, 1 failed}}

test guard_rings-widest-first {the wider of two gaps is named when it comes first} -body {
    verdict [check ptap_gaps_wide_first.gds ptap.groups]
} -result {1 {pair FAIL ptap ring open, widest gap 0.600 um, allowed 0.000 um, near (6.300, 0.150)} {guard rings: 1 groups, 1 failed}}

test guard_rings-max-gap-ceiling {--max-gap at its ceiling is accepted} -body {
    verdict [check ptap_closed.gds ptap.groups --max-gap 1.0]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-max-gap-over {--max-gap just over its ceiling fails} -body {
    verdict [check ptap_closed.gds ptap.groups --max-gap 1.005]
} -result {2 {guard rings: error: --max-gap 1.005 is outside 0 to 1.0 um}}

test guard_rings-max-gap-negative {a negative --max-gap fails} -body {
    verdict [check ptap_closed.gds ptap.groups --max-gap -0.005]
} -result {2 {guard rings: error: --max-gap -0.005 is outside 0 to 1.0 um}}

test guard_rings-max-gap-word {a --max-gap that is no number fails} -body {
    verdict [check ptap_closed.gds ptap.groups --max-gap wide]
} -result {2 {guard rings: error: --max-gap 'wide' is not a number}}

# ---------------------------------------------------------------------------
# Tap type and well
# ---------------------------------------------------------------------------

test guard_rings-wrong-ptap {a ptap ring where ntap is asked fails} -body {
    verdict [check ptap_around_pmos.gds ntap.groups]
} -result {1 {pair FAIL ring around the box is ptap, ntap required} {guard rings: 1 groups, 1 failed}}

test guard_rings-wrong-ntap {an ntap ring where ptap is asked fails} -body {
    verdict [check ntap_closed.gds ptap.groups]
} -result {1 {pair FAIL ring around the box is ntap, ptap required} {guard rings: 1 groups, 1 failed}}

test guard_rings-no-well {an n+ ring outside NWell fails} -body {
    verdict [check nplus_no_well.gds ntap.groups]
} -result {1 {pair FAIL n+ ring around the box is not inside NWell} {guard rings: 1 groups, 1 failed}}

test guard_rings-ntap-leaves-well {an ntap ring partly outside NWell fails} -body {
    verdict [check ntap_partly_out.gds ntap.groups]
} -result {1 {pair FAIL ntap ring reaches outside NWell near (19.900, 7.000)} {guard rings: 1 groups, 1 failed}}

test guard_rings-ptap-in-well {a ptap ring partly in NWell fails} -body {
    verdict [check ptap_partly_in_nwell.gds ptap.groups]
} -result {1 {pair FAIL ptap ring reaches into NWell or PWell:block near (19.900, 7.000)} {guard rings: 1 groups, 1 failed}}

# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------

test guard_rings-no-contacts {a ring without Cont fails} -body {
    verdict [check ptap_no_contacts.gds ptap.groups]
} -result {1 {pair FAIL ptap ring has no Cont under Metal1} {guard rings: 1 groups, 1 failed}}

test guard_rings-no-metal {a ring whose Cont has no Metal1 fails} -body {
    verdict [check ptap_no_metal.gds ptap.groups]
} -result {1 {pair FAIL ptap ring has no Cont under Metal1} {guard rings: 1 groups, 1 failed}}

test guard_rings-bare-under {a bare stretch just under twice the contact reach passes} -body {
    verdict [check ptap_bare_9p990.gds ptap.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-bare-over {a bare stretch just over twice the contact reach fails} -body {
    verdict [check ptap_bare_10p010.gds ptap.groups]
} -result {1 {pair FAIL ptap ring has tap farther than 5 um from a contact near (7.035, 0.150)} {guard rings: 1 groups, 1 failed}}

# ---------------------------------------------------------------------------
# Group box against the ring
# ---------------------------------------------------------------------------

test guard_rings-box-inner-edge {a box up to the ring's inner edge passes} -body {
    verdict [check ptap_closed.gds box_inner_edge.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-box-into-ring {a box one grid step into the ring fails} -body {
    verdict [check ptap_closed.gds box_into_ring.groups]
} -result {1 {pair FAIL box overlaps its own ptap ring} {guard rings: 1 groups, 1 failed}}

test guard_rings-box-sticks-out {a box past the ring's outer edge fails} -body {
    verdict [check ptap_closed.gds box_past_ring.groups]
} -result {1 {pair FAIL box reaches outside the ptap ring} {guard rings: 1 groups, 1 failed}}

test guard_rings-box-one-grid {a box one grid step wide passes} -body {
    verdict [check ptap_closed.gds one_grid.groups]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-box-sub-grid {a box narrower than one grid step fails} -body {
    verdict [check ptap_closed.gds sub_grid.groups]
} -result {1 {pair FAIL box is narrower than one database unit (0.001 um)} {guard rings: 1 groups, 1 failed}}

test guard_rings-one-of-two-ab {two groups with only the first ringed fail} -body {
    verdict [check two_groups.gds two_ab.groups]
} -result {1 {a ok} {b FAIL no closed ptap ring around the box} {guard rings: 2 groups, 1 failed}}

test guard_rings-one-of-two-ba {the same two groups listed the other way round fail} -body {
    verdict [check two_groups.gds two_ba.groups]
} -result {1 {b FAIL no closed ptap ring around the box} {a ok} {guard rings: 2 groups, 1 failed}}

# ---------------------------------------------------------------------------
# Shared rings
# ---------------------------------------------------------------------------

test guard_rings-shared-ring {two groups inside one shared ring fail} -body {
    verdict [check shared_ring.gds two_ab.groups]
} -result {1 {a FAIL ring is shared with group b} {b FAIL ring is shared with group a} {guard rings: 2 groups, 2 failed}}

test guard_rings-shared-ring-ba {the shared ring with the groups listed the other way round fails} -body {
    verdict [check shared_ring.gds two_ba.groups]
} -result {1 {b FAIL ring is shared with group a} {a FAIL ring is shared with group b} {guard rings: 2 groups, 2 failed}}

test guard_rings-shared-three {a ring shared by three groups names the other two in name order} -body {
    verdict [check shared_three.gds three_bca.groups]
} -result {1 {b FAIL ring is shared with groups a, c} {c FAIL ring is shared with groups a, b} {a FAIL ring is shared with groups b, c} {guard rings: 3 groups, 3 failed}}

test guard_rings-abutted-rings {two rings abutted along one side pass} -body {
    verdict [check abutted_rings.gds two_ab.groups]
} -result {0 {a ok} {b ok} {guard rings: 2 groups, 0 failed}}

test guard_rings-nested-ab {a group whose only ring also holds a ringed group fails} -body {
    verdict [check nested_ring.gds two_ab.groups]
} -result {1 {a FAIL ring is shared with group b} {b ok} {guard rings: 2 groups, 1 failed}}

test guard_rings-nested-ba {the nested rings with the groups listed the other way round fail} -body {
    verdict [check nested_ring.gds two_ba.groups]
} -result {1 {b ok} {a FAIL ring is shared with group b} {guard rings: 2 groups, 1 failed}}

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

test guard_rings-missing-gds {a missing GDS fails} -body {
    lassign [check absent.gds ptap.groups] status output
    list $status [string match "guard rings: error: cannot read GDS *absent.gds*" $output]
} -result {2 1}

test guard_rings-garbage-gds {a GDS of garbage bytes fails} -body {
    lassign [check garbage.gds ptap.groups] status output
    list $status [string match "guard rings: error: cannot read GDS *garbage.gds*" $output]
} -result {2 1}

test guard_rings-missing-cell {a --cell that is not in the GDS fails} -body {
    verdict [check hierarchy.gds ptap.groups --cell absent_cell]
} -result {2 {guard rings: error: GDS hierarchy.gds has no cell absent_cell}}

test guard_rings-two-tops {two top cells without --cell fail} -body {
    verdict [check two_tops.gds ptap.groups]
} -result {2 {guard rings: error: GDS two_tops.gds has 2 top cells, give --cell}}

test guard_rings-two-tops-cell {two top cells with --cell pass} -body {
    verdict [check two_tops.gds ptap.groups --cell rings]
} -result {0 {pair ok} {guard rings: 1 groups, 0 failed}}

test guard_rings-no-psd {a ptap group in a layout without pSD fails} -body {
    verdict [check ring_no_psd.gds ptap.groups]
} -result {1 {pair FAIL layer pSD (14/0) has no shapes in rings} {guard rings: 1 groups, 1 failed}}

test guard_rings-no-nwell {an ntap group in a layout without NWell fails} -body {
    verdict [check ring_no_nwell.gds ntap.groups]
} -result {1 {pair FAIL layer NWell (31/0) has no shapes in rings} {guard rings: 1 groups, 1 failed}}

test guard_rings-missing-groups {a missing groups file fails} -body {
    verdict [check ptap_closed.gds absent.groups]
} -result {2 {guard rings: error: cannot read groups file absent.groups: No such file or directory}}

test guard_rings-empty-groups {a groups file with no group fails} -body {
    verdict [check ptap_closed.gds empty.groups]
} -result {2 {guard rings: error: groups file empty.groups names no group}}

test guard_rings-five-fields {a line of five fields fails} -body {
    verdict [check ptap_closed.gds five_fields.groups]
} -result {2 {guard rings: error: five_fields.groups line 1: expected NAME RING XMIN YMIN XMAX YMAX, got 5 fields}}

test guard_rings-seven-fields {a line of seven fields fails} -body {
    verdict [check ptap_closed.gds seven_fields.groups]
} -result {2 {guard rings: error: seven_fields.groups line 1: expected NAME RING XMIN YMIN XMAX YMAX, got 7 fields}}

test guard_rings-word-box {a box coordinate that is no number fails} -body {
    verdict [check ptap_closed.gds word_box.groups]
} -result {2 {guard rings: error: word_box.groups line 1: box 2 2 x18 12 is not four numbers}}

test guard_rings-nan-box {a box coordinate of nan fails} -body {
    verdict [check ptap_closed.gds nan_box.groups]
} -result {2 {guard rings: error: nan_box.groups line 1: box holds a value that is not finite}}

test guard_rings-bad-ring {a ring type other than ntap or ptap fails} -body {
    verdict [check ptap_closed.gds bad_ring.groups]
} -result {2 {guard rings: error: bad_ring.groups line 1: ring type 'nwell' is neither ntap nor ptap}}

test guard_rings-flat-x {a box with XMAX equal to XMIN fails} -body {
    verdict [check ptap_closed.gds flat_x.groups]
} -result {2 {guard rings: error: flat_x.groups line 1: box has XMAX <= XMIN or YMAX <= YMIN}}

test guard_rings-flat-y {a box with YMAX below YMIN fails} -body {
    verdict [check ptap_closed.gds flat_y.groups]
} -result {2 {guard rings: error: flat_y.groups line 1: box has XMAX <= XMIN or YMAX <= YMIN}}

test guard_rings-twice {a group named twice fails} -body {
    verdict [check ptap_closed.gds twice.groups]
} -result {2 {guard rings: error: twice.groups line 2: group pair is named twice}}

test guard_rings-binary-groups {a groups file that is not text fails} -body {
    verdict [check ptap_closed.gds binary.groups]
} -result {2 {guard rings: error: groups file binary.groups is not text}}

test guard_rings-no-pdk-root {a run without PDK_ROOT fails} -body {
    verdict [check_kit "" ptap_closed.gds ptap.groups]
} -result {2 {guard rings: error: PDK_ROOT is not set, so the kit's layer properties cannot be found}}

test guard_rings-no-layer-file {a kit folder without layer properties fails} -body {
    verdict [check_kit nokit ptap_closed.gds ptap.groups]
} -result {2 {guard rings: error: cannot read layer properties file nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: No such file or directory}}

test guard_rings-layer-missing {layer properties without pSD.drawing fail} -body {
    verdict [check_kit kit_no_psd ptap_closed.gds ptap.groups]
} -result {2 {guard rings: error: layer pSD.drawing is missing from layer properties file kit_no_psd/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

test guard_rings-layer-word {a layer source that is not LAYER/DATATYPE fails} -body {
    verdict [check_kit kit_psd_word ptap_closed.gds ptap.groups]
} -result {2 {guard rings: error: layer pSD.drawing has source '14-0', not LAYER/DATATYPE, in layer properties file kit_psd_word/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

test guard_rings-layer-moved {layer numbers come from the layer properties} -body {
    verdict [check_kit kit_psd_moved ptap_closed.gds ptap.groups]
} -result {1 {pair FAIL layer pSD (15/0) has no shapes in rings} {guard rings: 1 groups, 1 failed}}

test guard_rings-garbled-layer-file {garbled layer properties fail} -body {
    lassign [check_kit kit_garbled ptap_closed.gds ptap.groups] status output
    list $status [string match "guard rings: error: layer properties file *kit_garbled/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp is not well-formed XML: *" $output]
} -result {2 1}

test guard_rings-no-groups-argument {a run without a groups file fails} -body {
    lindex [run $checker [file join $cases ptap_closed.gds]] 0
} -result 2

tcltest::cleanupTests
