# ---------------------------------------------------------------------------
# mim.tcl    capacitor arrays of equal cap_cmim units
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Array check
# ---------------------------------------------------------------------------
# Pure Tcl, so that the tclsh side refuses a bad sizing before Magic runs.

# Units are placed down the first column, up the next and so on, each
# capacitor taking the next places in the order of the array. The units of
# one capacitor, and the last unit of one capacitor and the first of the
# next, are therefore neighbours. Returns {column row name} entries.
proc nester::magic::mim_slots {name array devices} {
    foreach key {capacitors rows} {
        if {![dict exists $array $key]} { error "array $name has no $key" }
    }
    set rows [dict get $array rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "array $name: rows must be a positive count, not '$rows'"
    }
    set capacitors [dict get $array capacitors]
    if {![llength $capacitors]} { error "array $name names no capacitor" }
    set unit {}
    set order {}
    foreach capacitor $capacitors {
        if {![dict exists $devices $capacitor]} {
            error "array $name names $capacitor, which is not a device of the cell"
        }
        set device [dict get $devices $capacitor]
        if {[dict get $device model] ne "cap_cmim"} {
            error "array $name: $capacitor is not a cap_cmim"
        }
        foreach key {c0 c1 units w l} {
            if {![dict exists $device $key]} { error "array $name: $capacitor has no $key" }
        }
        set units [dict get $device units]
        if {![string is integer -strict $units] || $units < 1} {
            error "array $name: $capacitor has units '$units', not a positive count"
        }
        set size [list [dict get $device w] [dict get $device l]]
        if {$unit eq ""} {
            set unit $size
        } elseif {$size ne $unit} {
            error "array $name: $capacitor has units of [join $size { x }] um, not [join $unit { x }] um"
        }
        lappend order {*}[lrepeat $units $capacitor]
    }
    if {$rows > [llength $order]} {
        error "array $name: $rows rows for [llength $order] units"
    }

    set slots {}
    set index 0
    foreach capacitor $order {
        set column [expr {$index / $rows}]
        set row [expr {$index % $rows}]
        if {$column % 2} { set row [expr {$rows - 1 - $row}] }
        lappend slots [list $column $row $capacitor]
        incr index
    }
    return $slots
}

# Neighbouring slots whose capacitors share the net of PLATE (c0 or c1)
proc nester::magic::mim_joins {slots devices plate} {
    set at {}
    foreach slot $slots {
        lassign $slot column row capacitor
        dict set at $column,$row $capacitor
    }
    set joins {}
    foreach slot $slots {
        lassign $slot column row capacitor
        set net [dict get $devices $capacitor $plate]
        foreach {dx dy} {1 0 0 1} {
            set key [expr {$column + $dx}],[expr {$row + $dy}]
            if {![dict exists $at $key]} continue
            if {[dict get $devices [dict get $at $key] $plate] eq $net} {
                lappend joins [list $column $row $dx $dy]
            }
        }
    }
    return $joins
}

# Every net of either plate must be one piece through the joins, or the
# array would need wiring of its own
proc nester::magic::mim_check {name slots devices} {
    foreach plate {c0 c1} {
        set parent {}
        foreach slot $slots {
            lassign $slot column row
            dict set parent $column,$row $column,$row
        }
        foreach join [mim_joins $slots $devices $plate] {
            lassign $join column row dx dy
            set a [mim_root $parent $column,$row]
            set b [mim_root $parent [expr {$column + $dx}],[expr {$row + $dy}]]
            dict set parent $a $b
        }
        set pieces {}
        foreach slot $slots {
            lassign $slot column row capacitor
            set net [dict get $devices $capacitor $plate]
            dict set pieces $net [mim_root $parent $column,$row] 1
        }
        dict for {net roots} $pieces {
            if {[dict size $roots] > 1} {
                error "array $name: net $net lies on [dict size $roots] pieces of the $plate plates"
            }
        }
    }
}

proc nester::magic::mim_root {parent key} {
    while {[dict get $parent $key] ne $key} { set key [dict get $parent $key] }
    return $key
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# The generated unit of an array with its Metal5 plate, its top plate and
# the pitch of the slots
proc nester::magic::mim_unit {name slots devices} {
    set first [lindex $slots 0 2]
    set w [dict get $devices $first w]
    set l [dict get $devices $first l]
    set parameters [sg13g2::cap_cmim_defaults]
    foreach {what value} [list w $w l $l] {
        if {![string is double -strict $value] \
                || $value < [dict get $parameters ${what}min] \
                || $value > [dict get $parameters ${what}max]} {
            error "array $name: unit $what '$value' is outside the generator's range"
        }
    }
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters doports 0

    set unit [generate cap_cmim $parameters]
    set rects [dict get $unit rects]
    foreach layer {metal5 mimcapcontact} {
        if {![dict exists $rects $layer] || [llength [dict get $rects $layer]] != 1} {
            error "generated [dict get $unit cell] has no single $layer plate"
        }
    }
    set plate [lindex [dict get $rects metal5] 0]
    set top [lindex [dict get $rects mimcapcontact] 0]
    lassign $plate px1 py1 px2 py2
    return [dict create cell [dict get $unit cell] plate $plate top $top \
        pitch_x [expr {$px2 - $px1 + [distance mim_gap]}] \
        pitch_y [expr {$py2 - $py1 + [distance mim_gap]}]]
}

# Every unit of an array with its nets, plate and top plate, relative to
# the cell, for the drops of the top cell
proc nester::magic::mim_units {name slots devices} {
    set unit [mim_unit $name $slots $devices]
    set units {}
    foreach slot $slots {
        lassign $slot column row capacitor
        set dx [expr {$column * [dict get $unit pitch_x]}]
        set dy [expr {$row * [dict get $unit pitch_y]}]
        lappend units [dict create c0 [dict get $devices $capacitor c0] c1 [dict get $devices $capacitor c1] \
            plate [shift [dict get $unit plate] $dx $dy] top [shift [dict get $unit top] $dx $dy]]
    }
    return $units
}

# Each slot holds one cap_cmim unit. Neighbours whose bottom plates share a
# net are joined by a Metal5 tab, and those whose top plates share one by a
# TopMetal1 strap, as the generator joins its own columns. Each net is
# labelled once: a top plate in the middle of its first unit, a bottom plate
# on the unit's margin outside the MIM. Returns the cell box.

proc nester::magic::mim_draw {name slots devices labels} {
    mim_check $name $slots $devices
    set unit [mim_unit $name $slots $devices]
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    set pitch_x [dict get $unit pitch_x]
    set pitch_y [dict get $unit pitch_y]
    set tab [expr {[distance mim_tab] / 2}]
    set strap [expr {[distance mim_strap] / 2}]

    foreach slot $slots {
        lassign $slot column row capacitor
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values $x $y $x $y
        getcell [dict get $unit cell] child 0 0
        identify C${column}_$row
    }

    foreach {plate layer} {c1 m5 c0 m6} {
        foreach join [mim_joins $slots $devices $plate] {
            lassign $join column row dx dy
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set cx [expr {$x + ($px1 + $px2) / 2}]
            set cy [expr {$y + ($py1 + $py2) / 2}]
            if {$plate eq "c1"} {
                set half $tab
                lassign [list $px1 $py1 $px2 $py2] ax1 ay1 ax2 ay2
            } else {
                set half $strap
                lassign [list $tx1 $ty1 $tx2 $ty2] ax1 ay1 ax2 ay2
            }
            if {$dx} {
                paint_box $layer [expr {$x + $ax2}] [expr {$cy - $half}] \
                                 [expr {$x + $pitch_x + $ax1}] [expr {$cy + $half}]
            } else {
                paint_box $layer [expr {$cx - $half}] [expr {$y + $ay2}] \
                                 [expr {$cx + $half}] [expr {$y + $pitch_y + $ay1}]
            }
        }
    }

    # Labels on the first unit of each net
    set done {}
    foreach slot $slots {
        lassign $slot column row capacitor
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set top [dict get $devices $capacitor c0]
        set bottom [dict get $devices $capacitor c1]
        if {$top in $labels && $top ni $done} {
            port_label $top m6 [expr {$x + ($tx1 + $tx2) / 2}] [expr {$y + ($ty1 + $ty2) / 2}]
            lappend done $top
        }
        if {$bottom in $labels && $bottom ni $done} {
            port_label $bottom m5 [expr {$x + $px1 + [distance mim_gap] / 2}] \
                [expr {$y + ($py1 + $py2) / 2}]
            lappend done $bottom
        }
    }
    foreach net $labels {
        if {$net ni $done} { error "array $name: port $net is on no plate" }
    }

    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# COLUMNS x ROWS units of W x L um of one capacitor from TOP to BOTTOM, in
# the new cell NAME
proc nester::magic::mim_array {name columns rows w l top bottom} {
    foreach {what value} [list columns $columns rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "MIM array $name: $what must be a positive integer, not '$value'"
        }
    }
    set devices [dict create C [dict create model cap_cmim c0 $top c1 $bottom \
        units [expr {$columns * $rows}] w $w l $l]]
    set slots [mim_slots $name [dict create capacitors C rows $rows] $devices]
    load $name -silent
    return [mim_draw $name $slots $devices [list $top $bottom]]
}
