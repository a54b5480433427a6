# ---------------------------------------------------------------------------
# schematic.test    xschem writer and netlist of the sized cells
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out build/test-schematic
file delete -force $out
set case tests/cases/size_hnmc_opamp.tcl

proc netlist {sch} {
    global root out
    set home [file join $root $out home]
    file mkdir $home/.xschem
    set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
    set cell [file rootname [file tail $sch]]
    exec env HOME=$home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o [file join $root $out spice] -N $cell.spice $sch 2>@1
    return [nester::util::read_file [file join $root $out spice $cell.spice]]
}

# Total width of each device in a netlist, from its w= value in um.
proc widths {text} {
    set widths {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) .* w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)} $line -> name w l ng]} {
            dict set widths $name [list $w $l $ng]
        }
    }
    return $widths
}

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

test schematic-writes-both-cells {} -body {
    nester::cmd_schematic hnmc_opamp -size $case -out $out/xschem
    lsort [glob -tails -directory $out/xschem *]
} -result {hnmc_input_pair.sch hnmc_input_pair.sym hnmc_output_stage.sch hnmc_output_stage.sym}

test schematic-banner {} -body {
    string match "*written by laz-nester schematic*" \
        [nester::util::read_file $out/xschem/hnmc_input_pair.sch]
} -result 1

test schematic-missing-sizing {} -body {
    nester::cmd_schematic hnmc_opamp -size $out/none.tcl -out $out/none
} -returnCodes error -match glob -result {missing file*}

test schematic-missing-sizing-writes-nothing {} -body {
    catch {nester::cmd_schematic hnmc_opamp -size $out/none.tcl -out $out/none}
    file exists $out/none
} -result 0

test schematic-garbled-sizing {} -setup {
    nester::util::write_file $out/garbled.tcl "design hnmc_opamp cells \{ unclosed\n"
} -body {
    nester::cmd_schematic hnmc_opamp -size $out/garbled.tcl -out $out/garbled
} -returnCodes error -match glob -result {*not a dict*}

# ---------------------------------------------------------------------------
# Netlist through xschem
# ---------------------------------------------------------------------------

test netlist-input-pair {} -body {
    set text [netlist $out/xschem/hnmc_input_pair.sch]
    list [regexp -line {^\.subckt hnmc_input_pair inp inn d1 d2 s$} $text] [widths $text]
} -result {1 {M110 {40 0.5 8} M120 {40 0.5 8} MDPAIR1 {5 0.5 1} MDPAIR2 {5 0.5 1} MDPAIR3 {5 0.5 1} MDPAIR4 {5 0.5 1}}}

test netlist-input-pair-nets {} -body {
    set text [netlist $out/xschem/hnmc_input_pair.sch]
    regexp -line -all {^XM110 d1 inp s s sg13_lv_pmos |^XM120 d2 inn s s sg13_lv_pmos |^XMDPAIR[1-4] s s s s sg13_lv_pmos } $text
} -result 6

# Two units of different widths in one row: each dummy takes the width of
# the unit beside it, as the layout draws it, whichever device is listed
# first
proc dummy_widths {order kind units} {
    set devices [dict create \
        MA [dict create model sg13_lv_nmos d a g x s vss b vss units [lindex $units 0] w 2.0 l 1] \
        MB [dict create model sg13_lv_nmos d b g x s vss b vss units [lindex $units 1] w 3.0 l 1]]
    set cell [dict create devices $devices groups [dict create row \
        [dict create devices $order order $kind dummies 1 dummy_net vss ring ptap ring_net vss]]]
    set widths {}
    foreach {name device} [nester::xschem::cell_devices $cell] {
        if {[dict exists $device role]} { lappend widths $name [dict get $device w] }
    }
    return $widths
}

test schematic-dummies-take-neighbour-width {} -body {
    list [dummy_widths {MA MB} interdigitated {1 3}] [dummy_widths {MB MA} interdigitated {1 3}]
} -result {{MDROW1 3.0 MDROW2 3.0} {MDROW1 3.0 MDROW2 3.0}}

# A common-centroid group of four units a device has two rows, ABBA above
# BAAB, so each row ends on one device
test schematic-dummies-per-row {} -body {
    list [dummy_widths {MA MB} common_centroid {4 4}] [dummy_widths {MB MA} common_centroid {4 4}]
} -result {{MDROW1 2.0 MDROW2 2.0 MDROW3 3.0 MDROW4 3.0} {MDROW1 3.0 MDROW2 3.0 MDROW3 2.0 MDROW4 2.0}}

test netlist-output-stage {} -body {
    set text [netlist $out/xschem/hnmc_output_stage.sch]
    set lines {}
    foreach name {M400 M560 M410 M590} {
        regexp -line "^X$name (\\S+ \\S+ \\S+ \\S+ \\S+)" $text -> nets
        lappend lines $nets
    }
    set lines
} -result {{out gp vdd vdd sg13_lv_pmos} {sp gp vdd vdd sg13_lv_pmos} {out gn vss vss sg13_lv_nmos} {sn gn vss vss sg13_lv_nmos}}

cleanupTests
