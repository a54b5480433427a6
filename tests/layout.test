# ---------------------------------------------------------------------------
# layout.test    layout command, unit order and Magic primitives
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-layout]
file delete -force $out
file mkdir $out
set cases [file join $root tests cases]
set small [file join $cases layout_small.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# The command in a project root of its own under the test folder, so that
# the real build/gds is never touched. Returns the error message or "ok".
proc layout_in {folder args} {
    file mkdir $folder
    set saved $::nester::root
    set ::nester::root $folder
    try {
        if {[catch {nester::cmd_layout {*}$args} message]} {
            return $message
        }
        return ok
    } finally {
        set ::nester::root $saved
    }
}

proc listing {folder} {
    return [lsort [glob -nocomplain -directory $folder -tails *]]
}

# The small case's cell entry with one key path changed
proc small_cell {args} {
    set entry [dict get [nester::util::read_dict $::small] cells layout_test_pair]
    foreach {path value} $args {
        dict set entry {*}$path $value
    }
    return $entry
}

proc check_small {args} {
    if {[catch {nester::magic::check_cell layout_test_pair [small_cell {*}$args]} message]} {
        return $message
    }
    return ok
}

# An unset PYTHON_EXE fails the test that needs it
proc geometry {gds} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set result [dict create labels {}]
    set text [exec $::env(PYTHON_EXE) [file join $::cases layout_geometry.py] $gds 2>@1]
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            top   { dict set result top [lindex $line 1] }
            box   { dict set result box [lrange $line 1 4] }
            label { dict lappend result labels [lindex $line 1] }
            default { error "unread line '$line'" }
        }
    }
    return $result
}

# Built once: the small case through the command, and the MIM array through
# its own Magic script
proc small_build {} {
    set folder [file join $::out small]
    if {![file exists [file join $folder build gds layout_test_pair.gds]]} {
        set result [layout_in $folder layout_test -size $::small]
        if {$result ne "ok"} { error $result }
    }
    return [file join $folder build gds]
}

proc mim_build {} {
    set folder [file join $::out mim]
    set gds [file join $folder layout_test_mim.gds]
    if {[file exists $gds]} { return $gds }
    file mkdir $folder
    set script [file join $folder mim.tcl]
    set lines [list \
        "foreach part {primitives group cell} \{" \
        "    source \[file join [list [file join $::root lib nester magic]] \$part.tcl\]" \
        "\}" \
        "if \{\[catch \{" \
        "    nester::magic::setup [list $folder]" \
        "    nester::magic::mim_array layout_test_mim 2 2 10.0 10.0 top bottom" \
        "    gds write [list $gds]" \
        "\} message\]\} \{ puts stderr \"nester: \$message\"; exit 1 \}" \
        "puts \"nester: done\"" \
        "quit -noprompt" \
    ]
    nester::util::write_file $script [join $lines \n]\n
    nester::layout::run_magic [nester::layout::magicrc] $script $folder
    return $gds
}

# ---------------------------------------------------------------------------
# Refusals before anything is written
# ---------------------------------------------------------------------------

test layout-missing-size {a missing sizing file fails and writes nothing} -body {
    set folder [file join $out missing_size]
    list [layout_in $folder hnmc_opamp] [listing $folder]
} -match glob -result {{sizing file */build/size/hnmc_opamp.tcl is missing*} {}}

test layout-missing-size-option {a missing -size file fails and writes nothing} -body {
    set folder [file join $out missing_option]
    list [layout_in $folder hnmc_opamp -size [file join $cases layout_none.tcl]] \
         [listing $folder]
} -match glob -result {{sizing file */layout_none.tcl is missing*} {}}

test layout-missing-cell {a default cell missing in the sizing fails and writes nothing} -body {
    set folder [file join $out missing_cell]
    list [layout_in $folder hnmc_opamp -size [file join $cases layout_missing_cell.tcl]] \
         [listing $folder]
} -match glob -result {{cell hnmc_output_stage is missing in *} {}}

test layout-missing-chosen-cell {a -cells name missing in the sizing fails} -body {
    set folder [file join $out missing_chosen]
    list [layout_in $folder hnmc_opamp -size [file join $cases size_hnmc_opamp.tcl] \
              -cells {hnmc_input_pair hnmc_bias}] \
         [listing $folder]
} -match glob -result {{cell hnmc_bias is missing in *} {}}

test layout-garbled-size {a sizing file that is no dict fails} -body {
    set folder [file join $out garbled]
    list [layout_in $folder hnmc_opamp -size [file join $cases layout_garbled.tcl]] \
         [listing $folder]
} -match glob -result {{*is not a dict} {}}

test layout-other-design {a sizing file of another design fails} -body {
    layout_in [file join $out other] hnmc_opamp -size $small
} -match glob -result {*is for layout_test, not hnmc_opamp}

test layout-only-whole {asking only for the whole amplifier builds nothing and fails} -body {
    layout_in [file join $out whole] hnmc_opamp -size [file join $cases size_hnmc_opamp.tcl] \
        -cells hnmc_opamp
} -result {no cell to build}

test layout-bad-option {an unknown option fails} -body {
    layout_in [file join $out option] hnmc_opamp -sizes x
} -match glob -result {bad option '-sizes'*}

test layout-default-cells {the sizing's drawn cells, else every cell but the design} -body {
    set sizing [nester::util::read_dict [file join $cases size_hnmc_opamp.tcl]]
    set named [dict merge $sizing {drawn_cells {hnmc_output_stage}}]
    list [nester::layout::default_cells hnmc_opamp $named] \
         [nester::layout::default_cells hnmc_opamp $sizing]
} -result {hnmc_output_stage {hnmc_input_pair hnmc_output_stage}}

test layout-no-magic {magic missing from PATH fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $out empty_path]
    array unset ::auto_execs
    try {
        layout_in [file join $out no_magic] layout_test -size $small
    } finally {
        set env(PATH) $saved
        array unset ::auto_execs
    }
} -result {magic is not on PATH}

test layout-no-pdk {PDK_ROOT unset fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        layout_in [file join $out no_pdk] layout_test -size $small
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result {PDK_ROOT is not set}

# ---------------------------------------------------------------------------
# Magic runs that end badly
# ---------------------------------------------------------------------------
# A stand-in magic first on PATH, one that exits 1 and one that exits 0
# without the end marker.

proc fake_magic {name body} {
    set folder [file join $::out $name bin]
    file mkdir $folder
    set path [file join $folder magic]
    nester::util::write_file $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $folder
}

proc with_fake {name body} {
    set saved $::env(PATH)
    set ::env(PATH) [fake_magic $name $body]:$saved
    array unset ::auto_execs
    try {
        return [layout_in [file join $::out $name root] layout_test -size $::small]
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

test layout-magic-exit {a Magic run with a non-zero exit fails} -body {
    with_fake fake_exit "echo broken; exit 1"
} -match glob -result {Magic failed*broken*}

test layout-magic-silent {a Magic run that stops without its marker fails} -body {
    list [with_fake fake_silent "exit 0"] \
         [file exists [file join $out fake_silent root build gds layout_test_pair.gds]]
} -match glob -result {{Magic stopped before the end*} 0}

# ---------------------------------------------------------------------------
# Sizing checks
# ---------------------------------------------------------------------------

test layout-check-small {the small case passes the checks} -body {
    check_small
} -result ok

test layout-check-width {a unit width just under 0.15 um fails, 0.15 um passes} -body {
    list [check_small {devices MA w} 0.145] [check_small {devices MA w} 0.15]
} -result {{cell layout_test_pair: MA has w '0.145', not a size of at least 0.15 um} ok}

test layout-check-length {a length just under 0.13 um fails, 0.13 um passes} -body {
    list [check_small {devices MC l} 0.125] [check_small {devices MC l} 0.13]
} -result {{cell layout_test_pair: MC has l '0.125', not a size of at least 0.13 um} ok}

test layout-check-units {zero and fractional units fail} -body {
    list [check_small {devices MA units} 0] [check_small {devices MA units} 1.5]
} -result [list \
    {cell layout_test_pair: MA has units '0', not a positive count} \
    {cell layout_test_pair: MA has units '1.5', not a positive count}]

test layout-check-dummies {a negative dummy count fails} -body {
    check_small {groups sinks dummies} -1
} -result {group sinks: dummies must be a count, not '-1'}

test layout-check-garbled-width {a width that is no number fails} -body {
    check_small {devices MA w} 1.0u
} -result {cell layout_test_pair: MA has w '1.0u', not a size of at least 0.15 um}

test layout-check-missing-key {a device without its body fails} -body {
    set entry [small_cell]
    dict unset entry devices MB b
    catch {nester::magic::check_cell layout_test_pair $entry} message
    set message
} -result {cell layout_test_pair: MB has no b}

test layout-check-centroid-unequal {common centroid with unequal units fails in both orders} -body {
    list [check_small {devices MC units} 4] [check_small {devices MD units} 4]
} -result [list \
    {group sources: common_centroid needs equal units (MC 4, MD 2)} \
    {group sources: common_centroid needs equal units (MC 2, MD 4)}]

test layout-check-centroid-odd {common centroid with an odd unit count fails} -body {
    check_small {devices MC units} 3 {devices MD units} 3
} -result {group sources: common_centroid needs an even unit count, not 3}

test layout-check-ring-model {a ptap ring around PMOS fails} -body {
    check_small {groups sources ring} ptap
} -result {group sources: MC is sg13_lv_pmos, a ptap ring needs sg13_lv_nmos}

test layout-check-body {a body off the ring net fails} -body {
    check_small {devices MD b} n2
} -result {group sources: body of MD is n2, the ring is on vdd}

test layout-check-dummy-net {dummies off the ring net fail, none at all pass} -body {
    list [check_small {groups sinks dummy_net} n1] \
         [check_small {groups sinks dummy_net} n1 {groups sinks dummies} 0]
} -result [list \
    {group sinks: dummy_net n1 must be the ring net vss, because the dummies share the group's body} \
    ok]

test layout-check-ungrouped {a device in no group fails} -body {
    check_small {devices MX} {model sg13_lv_nmos d n1 g gc s vss b vss units 1 w 1.0 l 0.13}
} -result {cell layout_test_pair: MX is in no group, and only groups have a layout}

test layout-check-twice-same-kind {an NMOS in two NMOS groups fails} -body {
    set entry [small_cell]
    dict set entry groups extra [dict get $entry groups sinks]
    dict set entry groups extra devices {MA MB}
    catch {nester::magic::check_cell layout_test_pair $entry} message
    set message
} -result {cell layout_test_pair: MA is in groups sinks and extra}

test layout-check-port {a port on no net fails} -body {
    check_small ports {n1 n2 ga gb gc vdd vss out}
} -result {cell layout_test_pair: port out is on no device terminal or ring}

test layout-check-order {an unknown order fails} -body {
    check_small {groups sinks order} stacked
} -result {group sinks: unknown order 'stacked'}

# ---------------------------------------------------------------------------
# Unit order
# ---------------------------------------------------------------------------

test layout-order-centroid {common centroid rows are ABBA over BAAB} -body {
    nester::magic::unit_rows pair common_centroid \
        {A {units 4} B {units 4}}
} -result {{A B B A} {B A A B}}

test layout-order-centroid-six {six units keep the centroid with a part pattern} -body {
    set rows [nester::magic::unit_rows pair common_centroid {A {units 6} B {units 6}}]
    set sum 0
    foreach row $rows {
        foreach device $row position {0 1 2 3 4 5} {
            if {$device eq "A"} { incr sum $position }
        }
    }
    list $rows $sum
} -result {{{A B B A A B} {B A A B B A}} 15}

test layout-order-ratio {the larger device fills, in both listing orders} -body {
    list [nester::magic::unit_rows out interdigitated {M400 {units 8} M560 {units 2}}] \
         [nester::magic::unit_rows out interdigitated {M560 {units 2} M400 {units 8}}]
} -result [list \
    {{M400 M400 M560 M400 M400 M400 M400 M560 M400 M400}} \
    {{M400 M400 M560 M400 M400 M400 M400 M560 M400 M400}}]

test layout-order-equal {equal interdigitated units alternate symmetrically} -body {
    nester::magic::unit_rows pair interdigitated {A {units 4} B {units 4}}
} -result {{A B A B B A B A}}

test layout-order-three {three devices share one row} -body {
    nester::magic::unit_rows trio interdigitated {A {units 4} B {units 2} C {units 1}}
} -result {{A B A C A B A}}

test layout-order-single {interdigitation of one device fails} -body {
    catch {nester::magic::unit_rows one interdigitated {A {units 4}}} message
    set message
} -result {group one: interdigitated needs two devices or more}

# ---------------------------------------------------------------------------
# Groups file reader
# ---------------------------------------------------------------------------

proc groups_case {name text} {
    set path [file join $::out groups $name.groups]
    nester::util::write_file $path $text
    if {[catch {nester::layout::read_groups $path} result]} {
        return [string map [list [file join $::out groups]/ {}] $result]
    }
    return $result
}

test layout-groups-read {a groups file is read into ring and box} -body {
    groups_case good "# comment\npair ntap -0.31 -18.27 15.89 -3.01\n"
} -result {pair {ntap {-0.31 -18.27 15.89 -3.01}}}

test layout-groups-garbled {a garbled groups line fails} -body {
    list [groups_case short "pair ntap 0 0 1\n"] \
         [groups_case ring "pair nwell 0 0 1 1\n"] \
         [groups_case number "pair ntap 0 0 1 x\n"]
} -result [list \
    {short.groups: cannot read 'pair ntap 0 0 1'} \
    {ring.groups: cannot read 'pair nwell 0 0 1 1'} \
    {number.groups: cannot read 'pair ntap 0 0 1 x'}]

test layout-groups-empty {an empty box and a file without groups fail} -body {
    list [groups_case flat "pair ntap 0 1 2 1\n"] [groups_case none "# nothing\n"]
} -result [list {flat.groups: empty box in 'pair ntap 0 1 2 1'} {none.groups lists no group}]

test layout-groups-missing {a missing groups file fails} -body {
    groups_case missing ""
    file delete [file join $out groups missing.groups]
    catch {nester::layout::read_groups [file join $out groups missing.groups]} message
    string match {missing file *missing.groups} $message
} -result 1

# ---------------------------------------------------------------------------
# Magic builds
# ---------------------------------------------------------------------------

test layout-small-build {the small case gives a GDS, its ports and boxes inside the cell} -body {
    set gds_dir [small_build]
    set geometry [geometry [file join $gds_dir layout_test_pair.gds]]
    lassign [dict get $geometry box] cx1 cy1 cx2 cy2
    set groups [nester::layout::read_groups [file join $gds_dir layout_test_pair.groups]]
    set inside {}
    dict for {name data} $groups {
        lassign [lindex $data 1] x1 y1 x2 y2
        lappend inside $name [lindex $data 0] \
            [expr {$x1 >= $cx1 && $y1 >= $cy1 && $x2 <= $cx2 && $y2 <= $cy2}]
    }
    list [dict get $geometry top] [lsort [dict get $geometry labels]] $inside
} -result {layout_test_pair {ga gb gc n1 n2 vdd vss} {sinks ptap 1 sources ntap 1}}

test layout-mim-build {the 2 x 2 MIM array gives a GDS with both plates labelled} -body {
    set geometry [geometry [mim_build]]
    list [dict get $geometry top] [lsort [dict get $geometry labels]]
} -result {layout_test_mim {bottom top}}

test layout-mim-count {a MIM array of no columns fails} -body {
    catch {nester::magic::mim_array bad 0 2 10.0 10.0 top bottom} message
    set message
} -result {MIM array bad: columns must be a positive integer, not '0'}

# Kit DRC and LVS of both built cells in one signoff run, from this root
test layout-signoff {the small cell and the MIM array pass kit DRC and LVS} -body {
    set small_gds [file join [small_build] layout_test_pair.gds]
    set mim_gds [mim_build]
    set config [file join $out layout_test.toml]
    set relative [string length $root/]
    nester::util::write_file $config [join [list \
        {include = "signoff/hnmc_opamp.limits.toml"} \
        {name = "layout_test"} \
        {[[cell]]} \
        {name = "layout_test_pair"} \
        "layout = \"[string range $small_gds $relative end]\"" \
        {schematic = "tests/cases/layout_small.spice"} \
        {[[cell]]} \
        {name = "layout_test_mim"} \
        "layout = \"[string range $mim_gds $relative end]\"" \
        {schematic = "tests/cases/layout_mim.spice"} \
    ] \n]\n
    catch {exec signoff run [string range $config $relative end] --only drc,lvs 2>@1} output
    puts $output
    list [regexp -line {^PASS\s+drc\s+2 of 2} $output] \
         [regexp -line {^PASS\s+lvs\s+2 of 2} $output]
} -result {1 1}

tcltest::cleanupTests
