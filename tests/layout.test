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

proc passives_build {} {
    set folder [file join $::out passives]
    if {![file exists [file join $folder build gds layout_test_row.gds]]} {
        set result [layout_in $folder layout_test -size [file join $::cases layout_passives.tcl]]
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
        "foreach part [list $nester::layout::magic_parts] \{" \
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
# Resistor rows
# ---------------------------------------------------------------------------

proc resistors {args} {
    set devices [dict create \
        RA {model rppd p a m b body vss w 1 l 72.00 bends 0} \
        RB {model rppd p b m c body vss w 1 l 72.00 bends 0}]
    foreach {path value} $args { dict set devices {*}$path $value }
    return $devices
}

proc row_entry {args} {
    set entry [dict create ports {a c vss} devices [resistors] \
        rows {row {resistors {RA RB} dummies 1 dummy_net vss ring ptap ring_net vss}}]
    foreach {path value} $args { dict set entry {*}$path $value }
    return $entry
}

proc check_row {args} {
    if {[catch {nester::magic::check_cell layout_test_row [row_entry {*}$args]} message]} {
        return $message
    }
    return ok
}

test layout-row-entries {a dummy at each end, each beside its neighbour} -body {
    nester::magic::resistor_row row [dict get [row_entry] rows row] [resistors]
} -result {{dummy RA} {resistor RA} {resistor RB} {dummy RB}}

test layout-row-one-unit {a row of one resistor and no dummies} -body {
    nester::magic::resistor_row row {resistors RA dummies 0 dummy_net vss ring ptap ring_net vss} [resistors]
} -result {{resistor RA}}

test layout-row-ends-turned {a resistor turns to meet its shared end, in both orders} -body {
    set settings [dict get [row_entry] rows row]
    list [nester::magic::row_ends [nester::magic::resistor_row row $settings [resistors]] [resistors] vss] \
        [nester::magic::row_ends [nester::magic::resistor_row row \
            [dict replace $settings resistors {RB RA}] [resistors]] [resistors] vss]
} -result {{{vss vss} {a b} {c b} {vss vss}} {{vss vss} {b c} {b a} {vss vss}}}

test layout-check-row {the row passes the checks} -body {
    check_row
} -result ok

test layout-check-row-unequal {units of two lengths fail in both orders} -body {
    list [check_row {devices RB l} 36.00] [check_row {devices RA l} 36.00]
} -result [list \
    {row row: RB is 1 x 36.00 um, the row's unit 1 x 72.00 um} \
    {row row: RB is 1 x 72.00 um, the row's unit 1 x 36.00 um}]

test layout-check-row-body {a body off the ring net fails} -body {
    check_row {devices RA body} vdd
} -result {row row: body of RA is vdd, the ring is on vss}

test layout-check-row-ring {an ntap ring fails} -body {
    check_row {rows row ring} ntap
} -result {row row: an rppd row needs a ptap ring, not 'ntap'}

test layout-check-row-bent {a bent unit fails} -body {
    check_row {devices RA bends} 1
} -result {row row: RA has 1 bends, and a row unit is straight}

test layout-check-row-garbled {a garbled length fails} -body {
    check_row {devices RA l} 72u
} -result {row row: RA has l '72u', not a size}

test layout-check-row-missing {a resistor without its body fails} -body {
    set entry [row_entry]
    dict unset entry devices RB body
    catch {nester::magic::check_cell layout_test_row $entry} message
    set message
} -result {row row: RB has no body}

test layout-check-row-unplaced {a resistor in no row fails} -body {
    check_row {devices RC} {model rppd p c m d body vss w 1 l 72.00 bends 0}
} -result {cell layout_test_row: RC is in no row, and only rows have a layout}

test layout-check-row-dummy-net {dummies off the ring net fail} -body {
    check_row {rows row dummy_net} vdd
} -result {row row: dummy_net vdd must be the ring net vss}

# ---------------------------------------------------------------------------
# Area roll-up
# ---------------------------------------------------------------------------

proc rollup_cells {} {
    return {
        mos  {groups {g {}}}
        caps {arrays {a {}}}
        row  {rows {r {}}}
    }
}

# 10 x 20 + 5 x 4 um of transistors is 220 um2, 55 % of 400; 30 x 30 um of
# capacitors 900, 90 % of 1,000; 2 x 50 um of resistors 100, 200 % of 50;
# 1,220 of the 1,650 planned is 74 %
test layout-rollup-by-hand {} -body {
    set lines [nester::layout::rollup top [dict merge [rollup_cells] {mos2 {groups {h {}}}}] \
        {mos {10 20} caps {30 30} row {2 50} mos2 {5 4}} \
        {transistors 400 capacitors 1000 resistors 50 routing 200} {mos caps row mos2}]
    lmap line [lrange $lines 5 end] { regsub -all {\s+} [string trim $line] { } }
} -result {{sum of transistors 220 of 400 ( 55 %)} {sum of capacitors 900 of 1000 ( 90 %)} {sum of resistors 100 of 50 (200 %)} {sum of routing not drawn of 200} {sum of the cells 1220 of 1650 ( 74 %), routing not drawn}}

# Two of the four cells built: the sum is partial and names the others
test layout-rollup-partial {} -body {
    set lines [nester::layout::rollup top [dict merge [rollup_cells] {mos2 {groups {h {}}}}] \
        {mos {10 20} row {2 50}} \
        {transistors 400 capacitors 1000 resistors 50 routing 200} {mos caps row mos2}]
    regsub -all {\s+} [string trim [lindex $lines end]] { }
} -result {sum of the cells 300 of 1650 ( 18 %), routing not drawn, partial: caps, mos2 left out}

# With the top cell of 40 x 40 um, 1,600 um2, over the cells' 1,220, of
# which 100 lie under a capacitor: 480 of routing, 240 % of 200, and the
# top cell 97 % of the 1,650 planned
test layout-rollup-top-by-hand {} -body {
    set lines [nester::layout::rollup top [dict merge [rollup_cells] {mos2 {groups {h {}}}}] \
        {mos {10 20} caps {30 30} row {2 50} mos2 {5 4} top {40 40}} \
        {transistors 400 capacitors 1000 resistors 50 routing 200} {mos caps row mos2 top} 100]
    lmap line [lrange $lines end-2 end] { regsub -all {\s+} [string trim $line] { } }
} -result {{cells under capacitors -100} {routing, rings and spacing 480 of 200 (240 %)} {top top 40.00 x 40.00 1600 of 1650 ( 97 %)}}

test layout-rollup-missing-line {} -body {
    nester::layout::rollup top [rollup_cells] {mos {1 1}} {transistors 400 capacitors 1000 routing 200} {mos}
} -returnCodes error -result {area budget has no resistors}

test layout-rollup-garbled-line {} -body {
    nester::layout::rollup top [rollup_cells] {mos {1 1}} {transistors 4e2um capacitors 1000 resistors 50 routing 200} {mos}
} -returnCodes error -result {area budget of transistors is '4e2um', not an area}

test layout-rollup-cell-without-kind {} -body {
    nester::layout::rollup top {mos {devices {}}} {mos {1 1}} {transistors 400 capacitors 1000 resistors 50 routing 200} {mos}
} -returnCodes error -result {cell mos needs one of groups, arrays or rows, not none}

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------

# Three capacitors of one unit, the top plates of all on n1
proc caps {args} {
    set devices [dict create \
        CA {model cap_cmim c0 n1 c1 n2a units 1 w 17.5 l 17.5} \
        CB {model cap_cmim c0 n1 c1 out units 4 w 17.5 l 17.5} \
        CC {model cap_cmim c0 n1 c1 n2b units 1 w 17.5 l 17.5}]
    foreach {path value} $args { dict set devices {*}$path $value }
    return $devices
}

proc mim_entry {args} {
    set entry [dict create ports {n1 n2a out n2b} devices [caps] \
        arrays {miller {capacitors {CA CB CC} rows 2}}]
    foreach {path value} $args { dict set entry {*}$path $value }
    return $entry
}

proc check_mim {args} {
    if {[catch {nester::magic::check_cell layout_test_mim [mim_entry {*}$args]} message]} {
        return $message
    }
    return ok
}

test layout-mim-slots-snake {units run down one column and up the next} -body {
    nester::magic::mim_slots miller {capacitors {CA CB CC} rows 2} [caps]
} -result {{0 0 CA} {0 1 CB} {1 1 CB} {1 0 CB} {2 0 CB} {2 1 CC}}

test layout-mim-slots-one-unit {a single unit is an array of one} -body {
    nester::magic::mim_slots one {capacitors CA rows 1} [caps]
} -result {{0 0 CA}}

test layout-mim-joins-by-plate {tops on n1 all join, bottoms join within a capacitor} -body {
    set slots [nester::magic::mim_slots miller {capacitors {CA CB CC} rows 2} [caps]]
    list [llength [nester::magic::mim_joins $slots [caps] c0]] \
        [llength [nester::magic::mim_joins $slots [caps] c1]]
} -result {7 3}

test layout-check-mim {the miller array passes the checks} -body {
    check_mim
} -result ok

test layout-check-mim-split-net {a net whose units do not touch fails} -body {
    check_mim {devices CC c1} n2a
} -result {array miller: net n2a lies on 2 pieces of the c1 plates}

test layout-check-mim-split-top {a top net cut by another capacitor fails} -body {
    check_mim {devices CB c0} out
} -result {array miller: net n1 lies on 2 pieces of the c0 plates}

test layout-check-mim-unit-size {units of two sizes fail} -body {
    check_mim {devices CC w} 18.0
} -result {array miller: CC has units of 18.0 x 17.5 um, not 17.5 x 17.5 um}

test layout-check-mim-rows {more rows than units fail, as do zero rows} -body {
    list [check_mim {arrays miller rows} 7] [check_mim {arrays miller rows} 0]
} -result {{array miller: 7 rows for 6 units} {array miller: rows must be a positive count, not '0'}}

test layout-check-mim-garbled-units {fractional units fail} -body {
    check_mim {devices CB units} 2.5
} -result {array miller: CB has units '2.5', not a positive count}

test layout-check-mim-missing {a capacitor without its plate net fails} -body {
    set entry [mim_entry]
    dict unset entry devices CA c1
    catch {nester::magic::check_cell layout_test_mim $entry} message
    set message
} -result {array miller: CA has no c1}

test layout-check-mim-unarrayed {a capacitor in no array fails} -body {
    check_mim {devices CD} {model cap_cmim c0 n1 c1 out units 1 w 17.5 l 17.5}
} -result {cell layout_test_mim: CD is in no array, and only arrays have a layout}

test layout-check-two-kinds {a cell of groups and arrays fails} -body {
    check_mim groups {g {devices CA}}
} -result {cell layout_test_mim needs one of groups, arrays or rows, not groups and arrays}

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

test layout-passives-build {the row and the array give GDS with their ports, the row its ring box} -body {
    set gds_dir [passives_build]
    set row [geometry [file join $gds_dir layout_test_row.gds]]
    set caps [geometry [file join $gds_dir layout_test_caps.gds]]
    set groups [nester::layout::read_groups [file join $gds_dir layout_test_row.groups]]
    list [lsort [dict get $row labels]] [lsort [dict get $caps labels]] [dict keys $groups] \
        [file exists [file join $gds_dir layout_test_caps.groups]]
} -result {{a c vss} {left right top} row 0}

test layout-mim-build {the 2 x 2 MIM array gives a GDS with both plates labelled} -body {
    set geometry [geometry [mim_build]]
    list [dict get $geometry top] [lsort [dict get $geometry labels]]
} -result {layout_test_mim {bottom top}}

test layout-mim-count {a MIM array of no columns fails} -body {
    catch {nester::magic::mim_array bad 0 2 10.0 10.0 top bottom} message
    set message
} -result {MIM array bad: columns must be a positive integer, not '0'}

# Kit DRC and LVS of both built cells in one signoff run, from this root
test layout-signoff {the small cell, the MIM arrays and the rppd row pass kit DRC and LVS} -body {
    set small_gds [file join [small_build] layout_test_pair.gds]
    set mim_gds [mim_build]
    set row_gds [file join [passives_build] layout_test_row.gds]
    set caps_gds [file join [passives_build] layout_test_caps.gds]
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
        {[[cell]]} \
        {name = "layout_test_row"} \
        "layout = \"[string range $row_gds $relative end]\"" \
        {schematic = "tests/cases/layout_row.spice"} \
        {[[cell]]} \
        {name = "layout_test_caps"} \
        "layout = \"[string range $caps_gds $relative end]\"" \
        {schematic = "tests/cases/layout_caps.spice"} \
    ] \n]\n
    catch {exec signoff run [string range $config $relative end] --only drc,lvs 2>@1} output
    puts $output
    list [regexp -line {^PASS\s+drc\s+4 of 4} $output] \
         [regexp -line {^PASS\s+lvs\s+4 of 4} $output]
} -result {1 1}

# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------

test layout-lef-pins {} -body {
    nester::layout::lef_pins "MACRO a\n  PIN vdd\n    USE POWER ;\n  END vdd\n  PIN out\n  END out\n  OBS\n  END\nEND a\n"
} -result {vdd out}

# Every port is made a pin from its label, in order, and the rest hidden
test layout-lef-script {} -body {
    set text [nester::layout::lef_script amp /g/amp.gds {vdd out} /l/amp.lef]
    list [regexp {foreach name \{vdd out\}} $text] [regexp {port make \$index} $text] \
        [regexp -line {^lef write /l/amp.lef -hide$} $text] [regexp -line {^puts "nester: done"$} $text]
} -result {1 1 1 1}

test layout-lef-no-gds {} -body {
    set saved $::nester::root
    set ::nester::root [file join $out lef-nogds]
    file mkdir [file join $::nester::root build size]
    nester::util::write_file [file join $::nester::root build size amp.tcl] "cells {amp {ports {vdd out}}}\n"
    try {
        nester::cmd_lef amp
    } finally {
        set ::nester::root $saved
    }
} -returnCodes error -match glob -result {*build/gds/amp.gds is missing (run make layout)}

tcltest::cleanupTests
