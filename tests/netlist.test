# ---------------------------------------------------------------------------
# netlist.test    flat view of the hierarchical netlist
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set two [nester::util::read_file tests/cases/hier_two_levels.spice]

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

# stage's in and out take the top's i and mid, pair's a and b take them in
# turn; tail keeps its name; the dummy is left apart
test netlist-flatten-two-levels {} -body {
    lassign [nester::netlist::flatten $two top] devices dummies
    list [lmap device $devices { list [lindex $device 0] [lindex $device 1] }] \
        [lmap device $dummies { lindex $device 0 }] [dict get [lindex $devices 1 3] l]
} -result {{{XM1 {i i tail tail}} {XM2 {mid i tail tail}} {XR1 {tail vss vss}}} XMD1 0.5u}

test netlist-flatten-no-cell {} -body {
    nester::netlist::flatten $two nokit_top
} -returnCodes error -result {netlist has no subcircuit nokit_top}

test netlist-flatten-pin-count {} -body {
    nester::netlist::flatten [string map {{xs1 i mid vss stage} {xs1 i mid stage}} $two] top
} -returnCodes error -result {instance xs1 of stage has 2 nets for 3 ports}

test netlist-flatten-no-ends {} -body {
    nester::netlist::flatten [string range $two 0 [string last .ends $two]-1] top
} -returnCodes error -result {subcircuit top has no .ends}

test netlist-flatten-twice-named {} -body {
    nester::netlist::flatten [string map {{xs1 i mid vss stage} "xs1 i mid vss stage\nxs2 mid o vss stage"} $two] top
} -returnCodes error -result {device XM1 appears twice in the flat top}

test netlist-flatten-garbled-line {} -body {
    nester::netlist::flatten [string map {{XR1 tail vss vss rppd w=1u} {XR1 w=1u}} $two] top
} -returnCodes error -result {instance line 'XR1 w=1u l=10u m=1 b=0' has no nets and model}

test netlist-flat-text {} -body {
    lassign [nester::netlist::flatten $two top] devices
    split [string trim [nester::netlist::flat_text top {i o vss} $devices two.spice]] \n
} -result {{** top, flat, written by laz-nester flatten from two.spice without its dummies} {.subckt top i o vss} {XM1 i i tail tail sg13_lv_nmos w=2u l=0.5u ng=2 m=1} {XM2 mid i tail tail sg13_lv_nmos w=2u l=0.5u ng=2 m=1} {XR1 tail vss vss rppd w=1u l=10u m=1 b=0} .ends}

# ---------------------------------------------------------------------------
# Against the table
# ---------------------------------------------------------------------------

proc table {} {
    return {
        XM1 {nets {i i tail tail} model sg13_lv_nmos l 0.5 w 2.0 ng 2}
        XM2 {nets {mid i tail tail} model sg13_lv_nmos l 0.5 w 2.0 ng 2}
        XR1 {nets {tail vss vss} model rppd l 10 w 1}
    }
}

proc flat {} {
    lindex [nester::netlist::flatten $::two top] 0
}

test netlist-compare-same {} -body {
    nester::netlist::compare [flat] [table]
} -result {}

# A width 0.2 % off, another finger count, swapped drain and gate, a
# device in one only, each way
test netlist-compare-differences {} -body {
    set table [table]
    dict set table XM1 w 2.004
    dict set table XM2 ng 4
    dict set table XR1 nets {vss tail vss}
    dict set table XM9 {nets {a b c d} model sg13_lv_pmos l 1 w 1 ng 1}
    nester::netlist::compare [flat] $table
} -result {{XM1 has w 2u, not 2.004u} {XM2 has 2 fingers, not 4} {XR1 is on tail vss vss, not vss tail vss} {XM9 is in the table, not in the netlist}}

test netlist-compare-extra-device {} -body {
    set table [table]
    dict unset table XM2
    nester::netlist::compare [flat] $table
} -result {{XM2 is in the netlist, not in the table}}

test netlist-compare-width-just-inside {} -body {
    set table [table]
    dict set table XM1 w 2.0019
    nester::netlist::compare [flat] $table
} -result {}

test netlist-compare-other-model {} -body {
    set table [table]
    dict set table XM1 model sg13_lv_pmos
    nester::netlist::compare [flat] $table
} -result {{XM1 is a sg13_lv_nmos, not a sg13_lv_pmos}}

test netlist-garbled-length {} -body {
    nester::netlist::um 2mm
} -returnCodes error -result {'2mm' is not a length in um}

cleanupTests
