# ---------------------------------------------------------------------------
# resistor.tcl    matched rows of equal rppd units
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Row check
# ---------------------------------------------------------------------------
# Pure Tcl, so that the tclsh side refuses a bad sizing before Magic runs.
# Every unit of a row has one width, length and bend count, its body on the
# ring's net, and the dummies share that net.

proc nester::magic::check_rows {cell devices rows} {
    if {[dict size $rows] != 1} {
        error "cell $cell has [dict size $rows] resistor rows, and a cell holds one"
    }
    set nets {}
    set owner [dict create]
    dict for {row data} $rows {
        foreach entry [resistor_row $row $data $devices] {
            lassign $entry kind resistor
            if {$kind ne "resistor"} continue
            if {[dict exists $owner $resistor]} {
                error "row $row: $resistor is in the row twice"
            }
            dict set owner $resistor $row
            lappend nets [dict get $devices $resistor p] [dict get $devices $resistor m]
        }
        lappend nets [dict get $data ring_net]
    }
    foreach device [dict keys $devices] {
        if {![dict exists $owner $device]} {
            error "cell $cell: $device is in no row, and only rows have a layout"
        }
    }
    return $nets
}

# The row left to right as {resistor NAME} and {dummy NEIGHBOUR} entries
proc nester::magic::resistor_row {name row devices} {
    foreach key {resistors dummies dummy_net ring ring_net} {
        if {![dict exists $row $key]} {
            error "row $name has no $key"
        }
    }
    set dummies [dict get $row dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "row $name: dummies must be a count, not '$dummies'"
    }
    if {[dict get $row ring] ne "ptap"} {
        error "row $name: an rppd row needs a ptap ring, not '[dict get $row ring]'"
    }
    set ring_net [dict get $row ring_net]
    if {$dummies > 0 && [dict get $row dummy_net] ne $ring_net} {
        error "row $name: dummy_net [dict get $row dummy_net] must be the ring net $ring_net"
    }
    set resistors [dict get $row resistors]
    if {![llength $resistors]} {
        error "row $name names no resistor"
    }
    set unit {}
    foreach resistor $resistors {
        if {![dict exists $devices $resistor]} {
            error "row $name names $resistor, which is not a device of the cell"
        }
        set device [dict get $devices $resistor]
        if {[dict get $device model] ne "rppd"} {
            error "row $name: $resistor is [dict get $device model], not an rppd"
        }
        foreach key {p m body w l bends} {
            if {![dict exists $device $key]} {
                error "row $name: $resistor has no $key"
            }
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "row $name: $resistor has $key '$value', not a size"
            }
        }
        if {[dict get $device bends] != 0} {
            error "row $name: $resistor has [dict get $device bends] bends, and a row unit is straight"
        }
        if {[dict get $device body] ne $ring_net} {
            error "row $name: body of $resistor is [dict get $device body], the ring is on $ring_net"
        }
        set size [list [dict get $device w] [dict get $device l]]
        if {$unit eq ""} {
            set unit $size
        } elseif {$size != $unit} {
            error "row $name: $resistor is [join $size { x }] um, the row's unit [join $unit { x }] um"
        }
    }

    set entries {}
    for {set i 0} {$i < $dummies} {incr i} { lappend entries [list dummy [lindex $resistors 0]] }
    foreach resistor $resistors { lappend entries [list resistor $resistor] }
    for {set i 0} {$i < $dummies} {incr i} { lappend entries [list dummy [lindex $resistors end]] }
    return $entries
}

# The net of each unit's upper and lower end, left to right. A resistor is
# turned so that its ends meet more of their nets' ends on the same side,
# which keeps a net in one channel where it can. Ties keep p above.
proc nester::magic::row_ends {entries devices dummy_net} {
    set sides [dict create]
    set ends {}
    foreach entry $entries {
        lassign $entry kind name
        if {$kind eq "dummy"} {
            lappend ends [list $dummy_net $dummy_net]
            continue
        }
        set p [dict get $devices $name p]
        set m [dict get $devices $name m]
        set upright 0
        set turned 0
        foreach {net side} [list $p upper $m lower] {
            if {[dict exists $sides $net $side]} { incr upright }
        }
        foreach {net side} [list $p lower $m upper] {
            if {[dict exists $sides $net $side]} { incr turned }
        }
        set pair [expr {$turned > $upright ? [list $m $p] : [list $p $m]}]
        dict set sides [lindex $pair 0] upper 1
        dict set sides [lindex $pair 1] lower 1
        lappend ends $pair
    }
    return $ends
}

# ---------------------------------------------------------------------------
# Unit
# ---------------------------------------------------------------------------
# One straight rppd from the kit generator: no guard ring of its own, no
# vias, and square end contacts ('bar 0'). Returns the cell, its poly
# extent and its two end contacts as upper and lower, relative to the cell
# origin.

proc nester::magic::rppd_unit {w l} {
    set parameters [sg13g2::rppd_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    dict set parameters bar 0
    dict set parameters vias 0
    dict set parameters doports 1
    set generated [generate rppd $parameters]
    set rects [dict get $generated rects]

    set poly {}
    foreach layer {poly ppolyres polycont} {
        if {![dict exists $rects $layer]} continue
        foreach box [dict get $rects $layer] { set poly [union $poly $box] }
    }
    if {$poly eq ""} {
        error "generated [dict get $generated cell] has no poly"
    }
    set ends {}
    foreach label [dict get $generated labels] {
        lassign $label text type x y
        set box [rect_at $rects $type $x $y]
        if {$box eq ""} {
            error "label $text of [dict get $generated cell] lies on no $type"
        }
        lappend ends $box
    }
    if {[llength $ends] != 2} {
        error "generated [dict get $generated cell] has [llength $ends] end contacts, not two"
    }
    set ends [lsort -integer -decreasing -index 1 $ends]
    return [dict create cell [dict get $generated cell] poly $poly \
        upper [lindex $ends 0] lower [lindex $ends 1]]
}

# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------
# Like a matched group: a channel above the row for the nets of the upper
# ends and one below for those of the lower ends, one Metal2 track a net.
# Every end drops a Metal1 stub to its track with one via, and the tracks
# run out through the right side of the ring. The ring keeps resistor_space
# from the poly, so that its implant stays clear of the EXTBlock that the
# layout step adds over the row. TOP is the top of the row's outer box and
# LEFT the left poly edge.

proc nester::magic::draw_resistor_row {name row devices left top} {
    set entries [resistor_row $name $row $devices]
    set ring_net [dict get $row ring_net]
    set ends [row_ends $entries $devices [dict get $row dummy_net]]

    set pitch [expr {[distance track_width] + [distance track_space]}]
    set half_track [expr {[distance track_width] / 2}]
    set half_stub [expr {[distance stub_width] / 2}]
    set half_via [expr {[distance via_size] / 2}]
    set inset [expr {[distance resistor_space] + [distance ring_width]}]

    # Nets of the two channels, the ring net below when no end has it
    set upper_nets {}
    set lower_nets {}
    foreach pair $ends {
        lassign $pair upper lower
        if {$upper ni $upper_nets} { lappend upper_nets $upper }
        if {$lower ni $lower_nets} { lappend lower_nets $lower }
    }
    if {$ring_net ni [concat $upper_nets $lower_nets]} { lappend lower_nets $ring_net }

    # Upper channel
    set y [expr {$top - $inset}]
    set upper_y [dict create]
    foreach net $upper_nets {
        dict set upper_y $net [expr {$y - $half_track}]
        set y [expr {$y - $pitch}]
    }
    set y [expr {$y + [distance track_space] - [distance row_clearance]}]

    # Units, poly tops on one line below the upper channel
    set first [dict get $devices [lindex $entries 0 1]]
    set unit [rppd_unit [dict get $first w] [dict get $first l]]
    lassign [dict get $unit poly] px1 py1 px2 py2
    set step [expr {$px2 - $px1 + [distance resistor_gap]}]
    set dy [expr {$y - $py2}]
    set placed {}
    set index 0
    foreach entry $entries pair $ends {
        lassign $entry kind resistor
        set dx [expr {$left - $px1 + $index * $step}]
        box values $dx $dy $dx $dy
        getcell [dict get $unit cell] child 0 0
        identify [expr {$kind eq "dummy" ? "${name}_dummy$index" : "${resistor}_$index"}]
        lappend placed [list $pair $dx]
        incr index
    }
    set poly [list $left [expr {$py1 + $dy}] [expr {$left + ($index - 1) * $step + $px2 - $px1}] $y]

    # Lower channel
    set y [expr {[lindex $poly 1] - [distance row_clearance]}]
    set lower_y [dict create]
    foreach net $lower_nets {
        dict set lower_y $net [expr {$y - $half_track}]
        set y [expr {$y - $pitch}]
    }

    # Stubs and vias
    set vias {}
    foreach item $placed {
        lassign $item pair dx
        foreach side {upper lower} net $pair {
            lassign [shift [dict get $unit $side] $dx $dy] cx1 cy1 cx2 cy2
            set cx [expr {($cx1 + $cx2) / 2}]
            set cy [expr {($cy1 + $cy2) / 2}]
            if {$side eq "upper"} {
                set ty [dict get $upper_y $net]
                set end [expr {$ty + $half_via + [distance via_end]}]
            } else {
                set ty [dict get $lower_y $net]
                set end [expr {$ty - $half_via - [distance via_end]}]
            }
            paint_box m1 [expr {$cx - $half_stub}] $cy [expr {$cx + $half_stub}] $end
            via via1 $cx $ty
            lappend vias $cx
        }
    }
    set tracks {}
    dict for {net ty} $upper_y { lappend tracks [list $net $ty] }
    dict for {net ty} $lower_y { lappend tracks [list $net $ty] }

    return [enclose ptap $ring_net $tracks $vias $poly \
        [expr {$y + [distance track_space]}] [expr {$top - $inset}] [distance resistor_space]]
}
