# ---------------------------------------------------------------------------
# top.tcl    top cell: placement, channel routing and labels
# ---------------------------------------------------------------------------

namespace eval nester::magic {

    # -----------------------------------------------------------------------
    # Distances of the top cell (um)
    # -----------------------------------------------------------------------
    # A drop brings a capacitor plate down to Metal3. A top plate goes up
    # through TopVia1 onto an island of Metal5, which keeps plate_clearance
    # from the bottom plate, and every pad is large enough for the minimum
    # metal area of 0.144 um2.

    variable top_distances [dict create \
        route_width      0.30 \
        pad              0.40 \
        topmetal_pad     1.64 \
        topvia           0.62 \
        island           0.82 \
        plate_clearance  0.60 \
        drop_offset      4.00 \
        spacing          0.25 \
    ]

    variable floorplan_keys {pitch clearance strip strap tracks straps left right labels nets above below}
    variable stack_keys     {cells orient over drops}
}

proc nester::magic::top_distance {name} {
    variable top_distances
    return [to_internal [dict get $top_distances $name]]
}

# ---------------------------------------------------------------------------
# Orientation
# ---------------------------------------------------------------------------
# Orientations are Magic's getcell names: 0 as drawn, h mirrored left to
# right, 90 turned clockwise, 270 turned counter-clockwise.

proc nester::magic::turn {orient x y} {
    switch -- $orient {
        0       { return [list $x $y] }
        h       { return [list [expr {-$x}] $y] }
        90      { return [list $y [expr {-$x}]] }
        270     { return [list [expr {-$y}] $x] }
        default { error "unknown orientation '$orient'" }
    }
}

proc nester::magic::turn_box {orient box} {
    lassign $box x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# The side that a cell's right edge, where its ports end, faces after the turn
proc nester::magic::exit_side {orient} {
    set sides {0 right h left 90 down 270 up}
    if {![dict exists $sides $orient]} { error "unknown orientation '$orient'" }
    return [dict get $sides $orient]
}

# ---------------------------------------------------------------------------
# Floorplan check
# ---------------------------------------------------------------------------
# Pure Tcl. CELLS holds what the build reports of each cell: bbox, pins
# ({port layer x y}), and for an array its units ({c0 c1 plate top}).

proc nester::magic::check_floorplan {design floorplan cells} {
    variable floorplan_keys
    variable stack_keys
    if {[catch {dict size $floorplan}]} { error "floorplan of $design is not a dict" }
    foreach key [dict keys $floorplan] {
        if {$key ni $floorplan_keys} { error "floorplan of $design has unknown key '$key'" }
    }
    foreach key $floorplan_keys {
        if {![dict exists $floorplan $key]} { error "floorplan of $design has no $key" }
    }
    foreach key {pitch clearance strip strap} {
        set value [dict get $floorplan $key]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value] || $value <= 0} {
            error "floorplan of $design: $key '$value' is not a distance"
        }
    }
    if {[dict get $floorplan strip] < [dict get $floorplan clearance]} {
        error "floorplan of $design: the strip is narrower than the clearance"
    }
    set tracks [dict get $floorplan tracks]
    if {[llength $tracks] != [llength [lsort -unique $tracks]]} {
        error "floorplan of $design: a track is named twice"
    }
    foreach net [dict get $floorplan straps] {
        if {$net in $tracks} { error "floorplan of $design: $net is a strap and a track" }
    }
    if {[llength [dict get $floorplan straps]] != 2} {
        error "floorplan of $design needs two straps, the upper and the lower supply"
    }

    set placed {}
    foreach row {above below} {
        foreach stack [dict get $floorplan $row] {
            if {[catch {dict size $stack}] || ![dict exists $stack cells]} {
                error "floorplan of $design: a stack of row $row has no cells"
            }
            foreach key [dict keys $stack] {
                if {$key ni $stack_keys} { error "floorplan of $design: stack has unknown key '$key'" }
            }
            set members [dict get $stack cells]
            if {[dict exists $stack over]} { lappend members [dict get $stack over] }
            foreach cell $members {
                if {$cell in $placed} { error "floorplan of $design places $cell twice" }
                if {![dict exists $cells $cell]} { error "floorplan of $design places $cell, which is not built" }
                lappend placed $cell
            }
            if {[dict exists $stack orient]} {
                dict for {cell orient} [dict get $stack orient] {
                    if {$cell ni [dict get $stack cells]} {
                        error "floorplan of $design turns $cell, which the stack does not hold"
                    }
                    turn $orient 0 0
                }
            }
            if {[dict exists $stack over] && ![dict exists $cells [dict get $stack over] units]} {
                error "floorplan of $design puts [dict get $stack over] over cells, and only an array may lie over cells"
            }
        }
    }
    foreach cell [dict keys $cells] {
        if {$cell ni $placed} { error "floorplan of $design leaves $cell out" }
    }

    # Every net that a cell brings out has a track or a strap
    set nets [dict get $floorplan nets]
    dict for {cell info} $cells {
        foreach port [cell_ports $info] {
            set net [port_net $nets $cell $port]
            if {$net ni $tracks && $net ni [dict get $floorplan straps]} {
                error "floorplan of $design: net $net of $cell has no track"
            }
        }
    }
    return $placed
}

proc nester::magic::cell_ports {info} {
    if {[dict exists $info units]} {
        set ports {}
        foreach unit [dict get $info units] {
            lappend ports [dict get $unit c0] [dict get $unit c1]
        }
        return [lsort -unique $ports]
    }
    return [lsort -unique [lmap pin [dict get $info pins] { lindex $pin 0 }]]
}

proc nester::magic::port_net {nets cell port} {
    if {[dict exists $nets $cell $port]} { return [dict get $nets $cell $port] }
    return $port
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
# Stacks are placed left to right in two rows, one above and one below a
# horizontal channel. The first cell of a stack lies next to the channel.
# Every signal net has one Metal2 track in the channel, and every port
# reaches it by a Metal3 column: from a port on a cell's side through a
# Metal2 stub to a column in the gap beside the stack, from a port that
# faces the channel straight across. The supplies are Metal4 straps over
# the channel. The plan is a dict of instances, rects, vias and labels, in
# internal units.

proc nester::magic::top_plan {design floorplan cells} {
    check_floorplan $design $floorplan $cells
    set plan [dict create design $design floorplan $floorplan cells $cells \
        instances {} rects {} vias {} labels {} pins {} errors {}]
    foreach key {pitch clearance strip strap} {
        dict set plan $key [to_internal [dict get $floorplan $key]]
    }
    dict set plan width [top_distance route_width]

    # Channel from y = 0 up to its height
    set tracks [dict get $floorplan tracks]
    set pitch [dict get $plan pitch]
    set clearance [dict get $plan clearance]
    set width [dict get $plan width]
    set strap [dict get $plan strap]
    set height [expr {2 * $clearance + max(([llength $tracks] - 1) * $pitch + $width, 2 * $strap + $pitch)}]
    dict set plan channel $height
    set levels {}
    set index 0
    foreach net $tracks {
        dict set levels $net [expr {$height - $clearance - $width / 2 - $index * $pitch}]
        incr index
    }
    lassign [dict get $floorplan straps] upper lower
    dict set levels $upper [expr {$height - $clearance - $strap / 2}]
    dict set levels $lower [expr {$clearance + $strap / 2}]
    dict set plan levels $levels

    # The row above holds the drops that cross the channel straight, so it
    # is placed first and the columns of the row below make way for them
    set plan [place_row $plan above]
    set plan [place_row $plan below]
    set plan [route_channel $plan]
    dict set plan errors [check_plan $plan]
    return $plan
}

# A port that reaches the channel: net, the point where the column or the
# stub starts, its side and the cell it belongs to
proc nester::magic::pin_entry {net x y side owner} {
    return [dict create net $net x $x y $y side $side owner $owner]
}

proc nester::magic::place_row {plan row} {
    set floorplan [dict get $plan floorplan]
    set cells [dict get $plan cells]
    set clearance [dict get $plan clearance]
    set pitch [dict get $plan pitch]
    set width [dict get $plan width]
    set toward [expr {$row eq "above" ? "down" : "up"}]
    set away [expr {$row eq "above" ? "up" : "down"}]

    set x 0
    foreach stack [dict get $floorplan $row] {
        set orient [expr {[dict exists $stack orient] ? [dict get $stack orient] : {}}]
        set over [expr {[dict exists $stack over] ? [dict get $stack over] : ""}]
        set leading [lindex [dict get $stack cells] 0]
        set start [expr {$over eq "" && ![dict exists $cells $leading units] ? $clearance : [dict get $plan strip]}]

        # Boxes of the cells as turned, stacked away from the channel
        set boxes {}
        set edge $start
        set widest 0
        foreach cell [dict get $stack cells] {
            set turn [expr {[dict exists $orient $cell] ? [dict get $orient $cell] : 0}]
            set box [turn_box $turn [dict get $cells $cell bbox]]
            lassign $box x1 y1 x2 y2
            set size_x [expr {$x2 - $x1}]
            set size_y [expr {$y2 - $y1}]
            set widest [expr {max($widest, $size_x)}]
            dict set boxes $cell [list $turn $size_x $size_y $edge]
            set edge [expr {$edge + $size_y + $clearance}]
        }

        # Ports face the channel only from the cell next to it
        foreach cell [dict get $stack cells] {
            if {[dict exists $cells $cell units]} continue
            set side [exit_side [lindex [dict get $boxes $cell] 0]]
            if {$side eq $away || ($side eq $toward && $cell ne $leading)} {
                error "$cell in row $row: its ports face away from the channel"
            }
        }

        # Left gap: a trial placement gives the heights of the ports that
        # leave on the left, and their columns, nudged where the other row
        # blocks them, set the width of the gap
        lassign [place_cells $plan $stack $row $boxes $x] trial stack_pins
        set lefts {}
        set column_x [expr {$x + $clearance + $width / 2}]
        set cells_x $x
        foreach pin $stack_pins {
            if {[dict get $pin side] ne "left"} continue
            set column_x [free_column $plan $pin $column_x]
            lappend lefts $column_x
            set cells_x [expr {$column_x + $width / 2 + $clearance}]
            set column_x [expr {$column_x + $pitch}]
        }
        lassign [place_cells $plan $stack $row $boxes $cells_x] plan stack_pins
        set cells_right [expr {$cells_x + $widest}]

        # Columns: the left gap as found, the right gap after the widest
        # cell (or under an overhanging array)
        foreach pin $stack_pins {
            if {[dict get $pin side] ne "left"} continue
            set lefts [lassign $lefts column_x]
            dict set pin column $column_x
            dict lappend plan pins $pin
        }
        set outer $cells_right
        foreach pin $stack_pins {
            if {[dict get $pin side] eq "right"} {
                set outer [expr {max($outer, [dict get $pin x] + [top_distance pad] / 2)}]
            }
        }
        set column_x [expr {$outer + $clearance + $width / 2}]
        set last $cells_right
        foreach pin $stack_pins {
            if {[dict get $pin side] ne "right"} continue
            set column_x [free_column $plan $pin $column_x]
            dict set pin column $column_x
            dict lappend plan pins $pin
            set last [expr {$column_x + $width / 2}]
            set column_x [expr {$column_x + $pitch}]
        }
        foreach pin $stack_pins {
            if {[dict get $pin side] ne "direct"} continue
            dict set pin column [dict get $pin x]
            dict lappend plan pins $pin
        }
        set right [expr {$last > $cells_right ? $last + $clearance : $cells_right}]
        if {$over ne ""} {
            lassign [dict get $plan instances $over box] ox1 oy1 ox2 oy2
            set right [expr {max($right, $ox2)}]
        }
        set x [expr {$right + $clearance}]
    }
    return $plan
}

# The cells of a stack placed from X, with the array over them, and the
# ports of the stack: those of the cells and the drops of the arrays
proc nester::magic::place_cells {plan stack row boxes x} {
    set cells [dict get $plan cells]
    set nets [dict get $plan floorplan nets]
    set channel [dict get $plan channel]
    set toward [expr {$row eq "above" ? "down" : "up"}]
    set leading [lindex [dict get $stack cells] 0]
    set over [expr {[dict exists $stack over] ? [dict get $stack over] : ""}]
    foreach cell [dict get $stack cells] {
        lassign [dict get $boxes $cell] turn size_x size_y edge
        set y [expr {$row eq "above" ? $channel + $edge : -$edge - $size_y}]
        set plan [place_instance $plan $cell $turn $x $y]
    }
    if {$over ne ""} {
        lassign [dict get $cells $over bbox] x1 y1 x2 y2
        set start [dict get $plan strip]
        set y [expr {$row eq "above" ? $channel + $start : -$start - ($y2 - $y1)}]
        set plan [place_instance $plan $over 0 $x $y]
    }

    set found {}
    foreach cell [concat [dict get $stack cells] [expr {$over eq "" ? {} : [list $over]}]] {
        set first [expr {$cell eq $leading || $cell eq $over}]
        if {[dict exists $cells $cell units]} {
            set chosen [expr {[dict exists $stack drops $cell] ? [dict get $stack drops $cell] : {}}]
            lassign [drops $plan $cell $first $toward $chosen] plan drops
            lappend found {*}$drops
            continue
        }
        set instance [dict get $plan instances $cell]
        set side [exit_side [dict get $instance orient]]
        foreach pin [dict get $cells $cell pins] {
            lassign $pin port layer px py
            lassign [world $instance $px $py] wx wy
            lappend found [pin_entry [port_net $nets $cell $port] $wx $wy \
                [expr {$side eq $toward ? "direct" : $side}] $cell]
        }
    }
    return [list $plan $found]
}

proc nester::magic::place_instance {plan cell turn x y} {
    set box [turn_box $turn [dict get $plan cells $cell bbox]]
    lassign $box x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    dict set plan instances $cell [dict create cell $cell orient $turn origin [list $dx $dy] \
        box [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]]
    return $plan
}

# A cell-local point in the top cell
proc nester::magic::world {instance x y} {
    lassign [turn [dict get $instance orient] $x $y] tx ty
    lassign [dict get $instance origin] dx dy
    return [list [expr {$tx + $dx}] [expr {$ty + $dy}]]
}

proc nester::magic::world_box {instance box} {
    lassign $box x1 y1 x2 y2
    lassign [world $instance $x1 $y1] a b
    lassign [world $instance $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# The first column place at or after X that no column already in the plan
# blocks over the span that PIN's column needs
proc nester::magic::free_column {plan pin x} {
    set pitch [dict get $plan pitch]
    set span [column_span $plan [dict get $pin net] [dict get $pin y]]
    while {1} {
        set blocked 0
        foreach other [dict get $plan pins] {
            if {abs([dict get $other column] - $x) >= $pitch} continue
            set other_span [column_span $plan [dict get $other net] [dict get $other y]]
            if {[lindex $span 0] < [lindex $other_span 1] + $pitch &&
                    [lindex $other_span 0] < [lindex $span 1] + $pitch} {
                set blocked 1
                break
            }
        }
        if {!$blocked} { return $x }
        set x [expr {$x + $pitch}]
    }
}

# Vertical extent of a column from a port at height Y to its net's level
proc nester::magic::column_span {plan net y} {
    set level [dict get $plan levels $net]
    return [list [expr {min($y, $level)}] [expr {max($y, $level)}]]
}

# ---------------------------------------------------------------------------
# Capacitor drops
# ---------------------------------------------------------------------------
# Each plate net of an array is taken down from one unit. An array next to
# the channel drops every net from a unit on its edge there where it can,
# and otherwise from a unit on its right edge into the gap. CHOSEN may
# name, for a net, the place of its unit along that edge counted from the
# left or the bottom, or the last place. The drop of a bottom plate is a
# Metal5 tab, that of a top plate a TopMetal1 tab onto an island of Metal5.
# Returns the plan and the new ports.

proc nester::magic::drops {plan cell first toward chosen} {
    set info [dict get $plan cells $cell]
    set instance [dict get $plan instances $cell]
    lassign [dict get $instance box] bx1 by1 bx2 by2
    set nets [dict get $plan floorplan nets]
    set offset [top_distance drop_offset]
    set units [lmap unit [dict get $info units] {
        dict set unit plate [world_box $instance [dict get $unit plate]]
        dict set unit top [world_box $instance [dict get $unit top]]
        set unit
    }]

    set wanted {}
    foreach unit $units {
        foreach {plate net} [list bottom [dict get $unit c1] top [dict get $unit c0]] {
            if {![dict exists $wanted $net]} { dict set wanted $net $plate }
        }
    }
    set taken {}
    set found {}
    dict for {net plate} $wanted {
        set choice {}
        foreach side [expr {$first ? [list $toward right] : {right}}] {
            set along [expr {$side in {down up} ? 0 : 1}]
            set edge [lsort -integer -index 0 [lmap unit $units {
                lassign [dict get $unit plate] px1 py1 px2 py2
                set on [switch -- $side {
                    down  { expr {$py1 == $by1} }
                    up    { expr {$py2 == $by2} }
                    right { expr {$px2 == $bx2} }
                }]
                if {!$on} continue
                list [lindex [dict get $unit plate] $along] $unit
            }]]
            set place 0
            foreach entry $edge {
                lassign $entry position unit
                set wanted_place $place
                if {[dict exists $chosen $net]} {
                    set wanted_place [dict get $chosen $net]
                    if {$wanted_place eq "last"} { set wanted_place [expr {[llength $edge] - 1}] }
                }
                set key [list $position $side $plate]
                if {[dict get $unit [expr {$plate eq "bottom" ? "c1" : "c0"}]] eq $net && $key ni $taken &&
                        $place == $wanted_place} {
                    set choice [list $side $unit]
                    lappend taken $key
                    break
                }
                incr place
            }
            if {[llength $choice]} break
        }
        if {![llength $choice]} { error "$cell: no unit of net $net lies on an edge that a drop can leave" }
        lassign $choice side unit
        lassign [drop_shapes $plan $cell $net $plate $side $unit $offset] plan x y
        lappend found [pin_entry [port_net $nets $cell $net] $x $y \
            [expr {$side eq $toward ? "direct" : $side}] $cell]
    }
    return [list $plan $found]
}

# Tab and via stack of one drop. A bottom plate's tab leaves the unit left
# of its middle and a top plate's right of it, so that two drops of one
# unit stay apart. Returns the plan and the point of the Metal3 pad.
proc nester::magic::drop_shapes {plan cell net plate side unit offset} {
    lassign [dict get $unit plate] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2}]
    set cy [expr {($py1 + $py2) / 2}]
    set shift [expr {$plate eq "bottom" ? -$offset : $offset}]
    set reach [expr {[top_distance plate_clearance] + [top_distance island] / 2 + [top_distance spacing]}]
    switch -- $side {
        down  { set x [expr {$cx + $shift}]; set y [expr {$py1 - $reach}] }
        up    { set x [expr {$cx + $shift}]; set y [expr {$py2 + $reach}] }
        left  { set x [expr {$px1 - $reach}]; set y [expr {$cy + $shift}] }
        right { set x [expr {$px2 + $reach}]; set y [expr {$cy + $shift}] }
    }
    set pad [expr {[top_distance pad] / 2}]
    if {$plate eq "bottom"} {
        set half [expr {[distance mim_tab] / 2}]
        set tab [tab_box $side $x $y $px1 $py1 $px2 $py2 $half]
        dict lappend plan rects [list m5 $net $tab $cell]
        dict lappend plan rects [list m5 $net [pad_box $x $y $half] $cell]
    } else {
        lassign [dict get $unit top] tx1 ty1 tx2 ty2
        set half [expr {[top_distance topmetal_pad] / 2}]
        dict lappend plan rects [list m6 $net [tab_box $side $x $y $tx1 $ty1 $tx2 $ty2 $half] $cell]
        dict lappend plan rects [list m6 $net [pad_box $x $y $half] $cell]
        dict lappend plan rects [list m5 $net [pad_box $x $y [expr {[top_distance island] / 2}]] $cell]
        dict lappend plan vias [list via5 $x $y [top_distance topvia]]
    }
    dict lappend plan rects [list m4 $net [pad_box $x $y $pad] $cell]
    dict lappend plan rects [list m3 $net [pad_box $x $y $pad] $cell]
    dict lappend plan vias [list via4 $x $y] [list via3 $x $y]
    return [list $plan $x $y]
}

proc nester::magic::pad_box {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# From the plate's edge on SIDE out to the pad at X Y, HALF wide
proc nester::magic::tab_box {side x y x1 y1 x2 y2 half} {
    switch -- $side {
        down  { return [list [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y1 + $half}]] }
        up    { return [list [expr {$x - $half}] [expr {$y2 - $half}] [expr {$x + $half}] $y] }
        left  { return [list $x [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]] }
        right { return [list [expr {$x2 - $half}] [expr {$y - $half}] $x [expr {$y + $half}]] }
    }
}

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

proc nester::magic::route_channel {plan} {
    set floorplan [dict get $plan floorplan]
    set width [dict get $plan width]
    set half [expr {$width / 2}]
    set pad [expr {[top_distance pad] / 2}]
    set straps [dict get $floorplan straps]

    # Stubs, columns and their vias
    set spans [dict create]
    foreach pin [dict get $plan pins] {
        set net [dict get $pin net]
        set x [dict get $pin x]
        set y [dict get $pin y]
        set column [dict get $pin column]
        set level [dict get $plan levels $net]
        set owner [dict get $pin owner]
        set array [dict exists $plan cells $owner units]
        if {[dict get $pin side] ne "direct"} {
            dict lappend plan rects [list m2 $net [list [expr {min($x, $column) - $half}] [expr {$y - $half}] \
                [expr {max($x, $column) + $half}] [expr {$y + $half}]] $owner]
            dict lappend plan vias [list via2 $column $y]
            if {$array} { dict lappend plan vias [list via2 $x $y] }
        } elseif {!$array} {
            dict lappend plan vias [list via2 $column $y]
        }
        dict lappend plan rects [list m3 $net [list [expr {$column - $half}] [expr {min($y, $level) - $half}] \
            [expr {$column + $half}] [expr {max($y, $level) + $half}]] $owner]
        if {$net in $straps} {
            dict lappend plan vias [list via3 $column $level]
        } else {
            dict lappend plan vias [list via2 $column $level]
        }
        dict lappend spans $net $column
    }

    # Extent of the block
    set box {}
    dict for {cell instance} [dict get $plan instances] { set box [union $box [dict get $instance box]] }
    foreach rect [dict get $plan rects] { set box [union $box [lindex $rect 2]] }
    lassign $box bx1 by1 bx2 by2
    set bx1 [expr {min($bx1, 0)}]
    dict set plan box [list $bx1 $by1 $bx2 $by2]

    # Tracks
    set labels {}
    foreach net [dict get $floorplan tracks] {
        if {![dict exists $spans $net]} { error "track $net has no port on it" }
        set xs [dict get $spans $net]
        set low [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        set pinned [expr {$net in [dict get $floorplan left] || $net in [dict get $floorplan right]}]
        if {[llength $xs] < 2 && !$pinned} { error "track $net joins one port only" }
        if {$net in [dict get $floorplan left]} { set low $bx1 }
        if {$net in [dict get $floorplan right]} { set high $bx2 }
        set level [dict get $plan levels $net]
        dict lappend plan rects [list m2 $net [list $low [expr {$level - $half}] $high [expr {$level + $half}]] {}]
        if {$net in [dict get $floorplan left]} {
            dict lappend plan labels [list $net m2 [expr {$low + $pad}] $level port]
        } elseif {$net in [dict get $floorplan right]} {
            dict lappend plan labels [list $net m2 [expr {$high - $pad}] $level port]
        } elseif {$net in [dict get $floorplan labels]} {
            dict lappend plan labels [list $net m2 [expr {($low + $high) / 2}] $level label]
        }
    }
    foreach net [dict get $floorplan labels] {
        if {$net ni [dict get $floorplan tracks]} { error "inner net $net to be labelled has no track" }
    }

    # Supply straps over the whole channel, labelled at the left edge
    set strap [expr {[dict get $plan strap] / 2}]
    foreach net $straps {
        set level [dict get $plan levels $net]
        dict lappend plan rects [list m4 $net [list $bx1 [expr {$level - $strap}] $bx2 [expr {$level + $strap}]] {}]
        dict lappend plan labels [list $net m4 [expr {$bx1 + $strap}] $level port]
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Plan check
# ---------------------------------------------------------------------------
# Shapes of two nets on one layer keep the spacing, and no shape enters a
# cell other than its own on a layer that the cell uses (Metal1 to Metal3
# for transistors and resistors, Metal5 and TopMetal1 for capacitors). In
# its own cell only its first stretch from the port may lie. Returns the
# list of faults.

proc nester::magic::check_plan {plan} {
    set spacing [top_distance spacing]
    set faults {}
    set rects [dict get $plan rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] layer net box owner
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] other_layer other_net other_box
            if {$layer ne $other_layer || $net eq $other_net} continue
            if {[overlaps [grow $box $spacing] $other_box]} {
                lappend faults "$layer of $net at [lmap v $box {to_um $v}] meets $other_net at [lmap v $other_box {to_um $v}]"
            }
        }
        dict for {cell instance} [dict get $plan instances] {
            if {$cell eq $owner} continue
            set used [expr {[dict exists $plan cells $cell units] ? {m5 m6} : {m1 m2 m3}}]
            if {$layer in $used && [overlaps $box [dict get $instance box]]} {
                lappend faults "$layer of $net at [lmap v $box {to_um $v}] enters $cell"
            }
        }
    }
    return $faults
}

proc nester::magic::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc nester::magic::draw_top {plan} {
    set design [dict get $plan design]
    if {[llength [dict get $plan errors]]} {
        error "top cell $design: [join [lrange [dict get $plan errors] 0 4] {; }]"
    }
    load $design -silent
    dict for {cell instance} [dict get $plan instances] {
        lassign [dict get $instance origin] x y
        box values $x $y $x $y
        getcell $cell [dict get $instance orient] child 0 0
        identify ${cell}_0
    }
    select clear
    foreach rect [dict get $plan rects] {
        lassign $rect layer net box
        paint_box $layer {*}$box
    }
    foreach entry [dict get $plan vias] {
        lassign $entry type x y size
        if {$size eq ""} {
            via $type $x $y
        } else {
            set half [expr {$size / 2}]
            paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    foreach entry [dict get $plan labels] {
        lassign $entry net layer x y kind
        if {$kind eq "port"} {
            port_label $net $layer $x $y
        } else {
            box values $x $y $x $y
            label $net c $layer
        }
    }
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Area in um2 where two instances lie over each other
proc nester::magic::top_overlap {plan} {
    variable units_per_um
    set boxes [lmap {cell instance} [dict get $plan instances] { dict get $instance box }]
    set area 0.0
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx > 0 && $dy > 0} { set area [expr {$area + double($dx) * $dy}] }
        }
    }
    return [format %.1f [expr {$area / $units_per_um / $units_per_um}]]
}

# Every group of every instance, in the top cell's internal units
proc nester::magic::top_groups {plan drawn} {
    set groups {}
    dict for {cell instance} [dict get $plan instances] {
        if {![dict exists $drawn $cell]} continue
        dict for {group data} [dict get $drawn $cell] {
            set box [world_box $instance [dict get $data devices]]
            dict set groups $cell.$group [dict create ring [dict get $data ring] devices $box]
        }
    }
    return $groups
}
