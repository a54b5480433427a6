# ---------------------------------------------------------------------------
# top.test    top cell plan: placement, channel routing and checks
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Without Magic, to_internal keeps its default of 200 units per um, and
# every figure below is in those units
foreach part {primitives mim top cell} {
    source [file join $root lib nester magic $part.tcl]
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A capacitor unit of 10 x 10 um in slot COLUMN ROW, 3 um apart
proc unit {column row c0 c1} {
    set x [expr {$column * 2600}]
    set y [expr {$row * 2600}]
    return [dict create c0 $c0 c1 $c1 \
        plate [list $x $y [expr {$x + 2000}] [expr {$y + 2000}]] \
        top [list [expr {$x + 200}] [expr {$y + 200}] [expr {$x + 1800}] [expr {$y + 1800}]]]
}

# Two transistor cells below the channel, one above and a Miller array
# beside it
proc sound_cells {} {
    return [dict create \
        pair {bbox {-100 -1200 1900 0} pins {{inp m2 1900 -200} {inn m2 1900 -400}
                                             {n1 m2 1900 -700} {vss m2 1900 -1000}}} \
        load {bbox {0 0 1600 1000} pins {{n1 m2 1600 700} {out m2 1600 400} {vss m2 1600 100}}} \
        bias {bbox {0 0 1600 1000} pins {{n2 m2 1600 800} {vdd m2 1600 300}}} \
        caps [dict create bbox {0 0 4600 2000} units [list [unit 0 0 n2 out] [unit 1 0 n2 out]]]]
}

proc sound_floorplan {} {
    return {
        pitch 0.6 clearance 1.5 strip 2.5 strap 0.5
        straps {vdd vss}
        tracks {out n1 n2 inp inn}
        left {inp inn} right {out} labels {n1}
        nets {}
        above {{cells {bias}} {cells {caps}}}
        below {{cells {pair}} {cells {load} orient {load h}}}
    }
}

# The sound floorplan with key paths set
proc floorplan {args} {
    set floorplan [sound_floorplan]
    foreach {path value} $args { dict set floorplan {*}$path $value }
    return $floorplan
}

proc check {floorplan {cells {}}} {
    if {$cells eq ""} { set cells [sound_cells] }
    if {[catch {nester::magic::check_floorplan top_test $floorplan $cells} message]} {
        return $message
    }
    return ok
}

# The plan, or the message of its failure
proc plan {floorplan cells} {
    catch {nester::magic::top_plan top_test $floorplan $cells} result
    return $result
}

proc sound_plan {} {
    return [plan [sound_floorplan] [sound_cells]]
}

# Net, side and column of every port of OWNER, with the port's point
proc pins {plan owner} {
    set found {}
    foreach pin [dict get $plan pins] {
        if {[dict get $pin owner] ne $owner} continue
        lappend found [list [dict get $pin net] [dict get $pin side] \
            [dict get $pin x] [dict get $pin y] [dict get $pin column]]
    }
    return $found
}

# The Metal2 track of NET, drawn for no cell
proc trunk {plan net} {
    foreach rect [dict get $plan rects] {
        lassign $rect layer name box owner
        if {$layer eq "m2" && $name eq $net && $owner eq ""} { return $box }
    }
    return none
}

# Columns that enter a cell other than their own, or their own from a side
proc misplaced_columns {plan} {
    set half [expr {[dict get $plan width] / 2}]
    set found {}
    foreach pin [dict get $plan pins] {
        set column [dict get $pin column]
        set y [dict get $pin y]
        set level [dict get $plan levels [dict get $pin net]]
        set box [list [expr {$column - $half}] [expr {min($y, $level) - $half}] \
                      [expr {$column + $half}] [expr {max($y, $level) + $half}]]
        dict for {cell instance} [dict get $plan instances] {
            if {$cell eq [dict get $pin owner] && [dict get $pin side] eq "direct"} continue
            if {[nester::magic::overlaps $box [dict get $instance box]]} {
                lappend found [list [dict get $pin net] [dict get $pin owner] $cell]
            }
        }
    }
    return $found
}

# One array alone above the channel, every net pinned on the right
proc array_plan {units {drops {}}} {
    set cells [dict create caps [dict create bbox {0 0 4600 4600} units $units]]
    set nets {}
    foreach unit $units { lappend nets [dict get $unit c0] [dict get $unit c1] }
    set nets [lsort -unique $nets]
    set floorplan [dict create pitch 0.6 clearance 1.5 strip 2.5 strap 0.3 \
        straps {vdd vss} tracks $nets left {} right $nets labels {} nets {} \
        above [list [dict create cells caps drops [dict create caps $drops]]] below {}]
    return [plan $floorplan $cells]
}

proc two_by_two {upper_left upper_right} {
    return [list [unit 0 0 n2 out] [unit 1 0 n2 out] \
                 [unit 0 1 n2 $upper_left] [unit 1 1 n2 $upper_right]]
}

# Plan check with a transistor cell and two arrays placed
proc checked {rects} {
    set plan [dict create rects $rects \
        cells {mos {bbox {0 0 1000 1000}}
               caps {bbox {0 0 2000 2000} units {}}
               spare {bbox {0 0 2000 2000} units {}}} \
        instances {mos {box {1000 0 2000 1000}}
                   caps {box {3000 0 5000 2000}}
                   spare {box {6000 0 8000 2000}}}]
    return [nester::magic::check_plan $plan]
}

# ---------------------------------------------------------------------------
# Orientation
# ---------------------------------------------------------------------------

test top-turn-point {a point in each orientation} -body {
    lmap orient {0 h 90 270} { nester::magic::turn $orient 3 5 }
} -result {{3 5} {-3 5} {5 -3} {-5 3}}

test top-turn-box {a box in each orientation, corners sorted} -body {
    lmap orient {0 h 90 270} { nester::magic::turn_box $orient {1 2 5 3} }
} -result {{1 2 5 3} {-5 2 -1 3} {2 -5 3 -1} {-3 1 -2 5}}

test top-exit-side {the right edge faces right, left, down and up} -body {
    lmap orient {0 h 90 270} { nester::magic::exit_side $orient }
} -result {right left down up}

test top-turn-unknown {an unknown orientation fails} -body {
    list [catch {nester::magic::turn 180 1 1} message] $message \
         [catch {nester::magic::turn_box 180 {0 0 1 1}} message] $message \
         [catch {nester::magic::exit_side 180}]
} -result {1 {unknown orientation '180'} 1 {unknown orientation '180'} 1}

# ---------------------------------------------------------------------------
# Floorplan check
# ---------------------------------------------------------------------------

test top-floorplan-sound {the sound floorplan passes and lists its cells} -body {
    nester::magic::check_floorplan top_test [sound_floorplan] [sound_cells]
} -result {bias caps pair load}

test top-floorplan-unknown-key {} -body {
    check [floorplan width 10]
} -result {floorplan of top_test has unknown key 'width'}

test top-floorplan-missing-key {} -body {
    check [dict remove [sound_floorplan] labels]
} -result {floorplan of top_test has no labels}

test top-floorplan-distance {a distance with a unit and a zero distance fail} -body {
    list [check [floorplan pitch 0.6um]] [check [floorplan clearance 0]]
} -result [list \
    {floorplan of top_test: pitch '0.6um' is not a distance} \
    {floorplan of top_test: clearance '0' is not a distance}]

test top-floorplan-strip {} -body {
    check [floorplan strip 1.0]
} -result {floorplan of top_test: the strip is narrower than the clearance}

test top-floorplan-track-twice {} -body {
    check [floorplan tracks {out n1 n2 inp inn n1}]
} -result {floorplan of top_test: a track is named twice}

test top-floorplan-strap-track {} -body {
    check [floorplan tracks {out n1 n2 inp inn vdd}]
} -result {floorplan of top_test: vdd is a strap and a track}

test top-floorplan-placed-twice {} -body {
    check [floorplan below {{cells {pair}} {cells {load} orient {load h}} {cells {pair}}}]
} -result {floorplan of top_test places pair twice}

test top-floorplan-not-built {} -body {
    check [floorplan above {{cells {bias}} {cells {caps}} {cells {spare}}}]
} -result {floorplan of top_test places spare, which is not built}

test top-floorplan-left-out {} -body {
    check [floorplan above {{cells {caps}}}]
} -result {floorplan of top_test leaves bias out}

test top-floorplan-no-track {a port mapped to a net without a track fails} -body {
    check [floorplan nets {pair {inp input}}]
} -result {floorplan of top_test: net input of pair has no track}

test top-floorplan-over-not-array {} -body {
    check [floorplan above {{cells {caps} over bias}}]
} -result {floorplan of top_test puts bias over cells, and only an array may lie over cells}

test top-floorplan-cells {cells above, then below, an array over after its stack} -body {
    nester::magic::floorplan_cells [floorplan above {{cells {bias} over caps}}]
} -result {bias caps pair load}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
# Channel of five tracks: 2 x 1.5 + 4 x 0.6 + 0.3 um high, the first track
# 1.5 um and half a track under its top; the straps 0.5 um wide, 1.5 um
# inside either edge.

test top-plan-channel {} -body {
    set plan [sound_plan]
    list [dict get $plan channel] [dict get $plan levels]
} -result {1140 {out 810 n1 690 n2 570 inp 450 inn 330 vdd 790 vss 350}}

test top-plan-clean {the sound plan has no faults} -body {
    dict get [sound_plan] errors
} -result {}

test top-plan-columns {every port gets a column, each in a gap} -body {
    set plan [sound_plan]
    list [llength [dict get $plan pins]] [misplaced_columns $plan]
} -result {11 {}}

# A right column starts 0.2 + 1.5 + 0.15 um after the cell's edge. n1 runs
# from the pair's third column, at 10 + 1.85 + 2 x 0.6 um, to the load's
# first; n2 from the bias's first column to the top plate's drop, 4 um
# right of the middle of the array's first unit
test top-plan-trunks {every track spans its columns} -body {
    set plan [sound_plan]
    set half [expr {[dict get $plan width] / 2}]
    set short {}
    foreach net [dict get $plan floorplan tracks] {
        set columns [lmap pin [dict get $plan pins] {
            if {[dict get $pin net] ne $net} continue
            dict get $pin column
        }]
        lassign [trunk $plan $net] x1 y1 x2 y2
        if {$x1 > [tcl::mathfunc::min {*}$columns] - $half ||
                $x2 < [tcl::mathfunc::max {*}$columns] + $half ||
                $y1 + $y2 != 2 * [dict get $plan levels $net]} {
            lappend short $net
        }
    }
    list [trunk $plan n1] [trunk $plan n2] $short
} -result {{2580 660 3720 720} {1940 540 4550 600} {}}

test top-plan-block-pins {left and right tracks reach the block edges and are ports} -body {
    set plan [sound_plan]
    lassign [dict get $plan box] bx1 by1 bx2 by2
    list [dict get $plan box] \
        [expr {[lindex [trunk $plan inp] 0] == $bx1}] \
        [expr {[lindex [trunk $plan inn] 0] == $bx1}] \
        [expr {[lindex [trunk $plan out] 2] == $bx2}] \
        [lsearch -all -inline -index 1 [dict get $plan labels] m2]
} -result {{0 -1500 7320 3640} 1 1 1 {{out m2 7280 810 port} {n1 m2 3150 690 label} {inp m2 40 450 port} {inn m2 40 330 port}}}

test top-plan-straps {vdd and vss are Metal4 straps over the block, labelled at the left} -body {
    set plan [sound_plan]
    set straps [lmap rect [dict get $plan rects] {
        if {[lindex $rect 0] ne "m4" || [lindex $rect 3] ne ""} continue
        set rect
    }]
    list $straps [lsearch -all -inline -index 1 [dict get $plan labels] m4]
} -result {{{m4 vdd {0 740 7320 840} {}} {m4 vss {0 300 7320 400} {}}} {{vdd m4 50 790 port} {vss m4 50 350 port}}}

# The pair's gap ends 1.5 um after its last column, at 15.3 um, and the
# load's stack starts 1.5 um on; its left gap holds three columns, and the
# load starts 1.5 um past the edge of the last
test top-plan-mirrored {a cell turned h brings its ports out on the left} -body {
    set plan [sound_plan]
    list [dict get $plan instances load box] [pins $plan load]
} -result {{4260 -1300 5860 -300} {{n1 left 4260 -600 3690} {out left 4260 -900 3810} {vss left 4260 -1200 3930}}}

proc turned_floorplan {orient} {
    return [dict create pitch 0.6 clearance 1.5 strip 2.5 strap 0.3 straps {vdd vss} \
        tracks {a b} left {} right {a b} labels {} nets {} \
        above [list [dict create cells turned orient [list turned $orient]]] below {}]
}

proc turned_cells {} {
    return {turned {bbox {0 0 1000 600} pins {{a m2 1000 200} {b m2 1000 400}}}}
}

test top-plan-turned {a cell turned 90 above the channel drops its ports straight} -body {
    set plan [plan [turned_floorplan 90] [turned_cells]]
    list [dict get $plan instances turned box] [pins $plan turned] [dict get $plan errors]
} -result {{0 1140 600 2140} {{a direct 200 1140 200} {b direct 400 1140 400}} {}}

test top-plan-face-away {a cell turned 270 above the channel fails} -body {
    plan [turned_floorplan 270] [turned_cells]
} -result {turned in row above: its ports face away from the channel}

test top-plan-single-port {a track with one port that is no block pin fails} -body {
    plan [dict replace [turned_floorplan 90] right a] [turned_cells]
} -result {track b joins one port only}

test top-plan-label-without-track {} -body {
    plan [dict replace [turned_floorplan 90] labels c] [turned_cells]
} -result {inner net c to be labelled has no track}

# ---------------------------------------------------------------------------
# Plan check
# ---------------------------------------------------------------------------

test top-check-spacing {0.25 um between two nets passes, 0.24 um fails, in both orders} -body {
    set a {m3 n1 {0 0 60 1000} {}}
    set apart {m3 n2 {110 0 170 1000} {}}
    set near {m3 n2 {108 0 168 1000} {}}
    list [dict get $nester::magic::top_distances spacing] \
         [checked [list $a $apart]] [checked [list $apart $a]] \
         [checked [list $a $near]] [checked [list $near $a]]
} -result [list 0.25 {} {} \
    {{m3 of n1 at 0.000 0.000 0.300 5.000 meets n2 at 0.540 0.000 0.840 5.000}} \
    {{m3 of n2 at 0.540 0.000 0.840 5.000 meets n1 at 0.000 0.000 0.300 5.000}}]

test top-check-transistor-cell {Metal3 in another transistor cell fails} -body {
    checked {{m3 n1 {900 400 1100 460} {}}}
} -result {{m3 of n1 at 4.500 2.000 5.500 2.300 enters mos}}

test top-check-array {Metal3 over an array passes, Metal5 over another's array fails} -body {
    list [checked {{m3 n1 {3500 400 3560 1600} mos}}] \
         [checked {{m5 n2 {3500 400 3700 600} caps}}] \
         [checked {{m5 n2 {3500 400 3700 600} spare}}]
} -result {{} {} {{m5 of n2 at 17.500 2.000 18.500 3.000 enters caps}}}

# ---------------------------------------------------------------------------
# Column nudging
# ---------------------------------------------------------------------------
# The cell above and the cell below lie at the same x, so both want their
# right column at 5 + 0.2 + 1.5 + 0.15 um.

proc facing_plan {upper lower} {
    set cells [dict create \
        up [dict create bbox {0 0 1000 600} pins [list [list $upper m2 1000 300]]] \
        down [dict create bbox {0 0 1000 600} pins [list [list $lower m2 1000 300]]]]
    set floorplan {pitch 0.6 clearance 1.5 strip 2.5 strap 0.3 straps {vdd vss}
        tracks {out n1} left {} right {out n1} labels {} nets {}
        above {{cells up}} below {{cells down}}}
    return [plan $floorplan $cells]
}

test top-nudge-overlap {columns whose spans overlap move a pitch apart} -body {
    set plan [facing_plan n1 out]
    list [pins $plan up] [pins $plan down] [dict get $plan errors]
} -result {{{n1 right 1000 1440 1370}} {{out right 1000 -600 1490}} {}}

test top-nudge-apart {columns whose spans keep apart share their x} -body {
    set plan [facing_plan out n1]
    list [pins $plan up] [pins $plan down] [dict get $plan errors]
} -result {{{out right 1000 1440 1370}} {{n1 right 1000 -600 1370}} {}}

# Four left columns above block the start of the left gap below, which is
# sized for one column before any nudge
test top-nudge-left-gap {a nudged left column stays out of its cell} -body {
    set cells {
        up {bbox {0 0 1000 1000} pins {{a1 m2 1000 800} {a2 m2 1000 600}
                                       {a3 m2 1000 400} {a4 m2 1000 200}}}
        down {bbox {0 0 1000 600} pins {{b m2 1000 300}}}
    }
    set floorplan {pitch 0.6 clearance 1.5 strip 2.5 strap 0.5 straps {vdd vss}
        tracks {b a1 a2 a3 a4} left {b a1 a2 a3 a4} right {} labels {} nets {}
        above {{cells up orient {up h}}} below {{cells down orient {down h}}}}
    misplaced_columns [plan $floorplan $cells]
} -result {}

# ---------------------------------------------------------------------------
# Capacitor drops
# ---------------------------------------------------------------------------
# The array lies 2.5 um over a channel of 4.5 um, so its lower edge is at
# 7.0 um and a drop's pad 1.26 um under it. Bottom plates drop 4 um left of
# a unit's middle, top plates 4 um right.

test top-drop-direct {nets on the edge next to the channel drop there} -body {
    lrange [pins [array_plan [two_by_two n3 n3]] caps] 1 2
} -result {{out direct 200 1148 200} {n2 direct 1800 1148 1800}}

test top-drop-right {a net off the channel edge drops from the right edge} -body {
    lindex [pins [array_plan [two_by_two n3 n3]] caps] 0
} -result {n3 right 4852 4200 5222}

test top-drop-none {a net on neither edge fails} -body {
    array_plan [two_by_two n4 n3]
} -result {caps: no unit of net n4 lies on an edge that a drop can leave}

test top-drop-last {'last' takes the last unit along the edge} -body {
    lindex [pins [array_plan [two_by_two n3 n3] {n2 last}] caps] 2
} -result {n2 direct 4400 1148 4400}

# ---------------------------------------------------------------------------
# Overlap and groups
# ---------------------------------------------------------------------------

# 2 x 3 um of the two boxes lie over each other
test top-overlap {overlap of two boxes, none of two apart} -body {
    list [nester::magic::top_overlap {instances {a {box {0 0 2000 1000}} b {box {1600 400 3000 1400}}}}] \
         [nester::magic::top_overlap {instances {a {box {0 0 2000 1000}} b {box {2000 0 3000 1000}}}}]
} -result {6.0 0.0}

test top-groups {a group box of a mirrored instance in top cell units} -body {
    nester::magic::top_groups \
        {instances {pair {orient h origin {2000 0}} bias {orient 0 origin {0 0}}}} \
        {pair {sinks {ring ptap devices {100 200 500 800}}}}
} -result {pair.sinks {ring ptap devices {1500 200 1900 800}}}

tcltest::cleanupTests
