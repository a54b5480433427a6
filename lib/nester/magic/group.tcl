# ---------------------------------------------------------------------------
# group.tcl    matched device groups with their tracks and ring
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Unit order
# ---------------------------------------------------------------------------

# COUNT indices out of SLOTS, spread evenly and mirrored about the middle
proc nester::magic::spread {count slots} {
    set picked {}
    for {set k 0} {$k < $count / 2} {incr k} {
        set index [expr {int(floor(($k + 0.5) * $slots / $count))}]
        lappend picked $index [expr {$slots - 1 - $index}]
    }
    if {$count % 2} {
        lappend picked [expr {($slots - 1) / 2}]
    }
    set picked [lsort -integer -unique $picked]
    if {[llength $picked] != $count} {
        error "cannot spread $count units over $slots places"
    }
    return $picked
}

# Rows of device names, left to right, without dummies
proc nester::magic::unit_rows {name order devices} {
    set names [dict keys $devices]
    switch -- $order {
        common_centroid {
            if {[llength $names] != 2} {
                error "group $name: common_centroid needs two devices, not [llength $names]"
            }
            lassign $names first second
            set units [dict get $devices $first units]
            if {[dict get $devices $second units] != $units} {
                error "group $name: common_centroid needs equal units\
                       ($first [dict get $devices $first units],\
                       $second [dict get $devices $second units])"
            }
            if {$units % 2} {
                error "group $name: common_centroid needs an even unit count, not $units"
            }

            # ABBA in the upper row, its complement below
            set upper {}
            set lower {}
            for {set i 0} {$i < $units} {incr i} {
                if {$i % 4 == 0 || $i % 4 == 3} {
                    lappend upper $first
                    lappend lower $second
                } else {
                    lappend upper $second
                    lappend lower $first
                }
            }
            return [list $upper $lower]
        }
        interdigitated {
            if {[llength $names] < 2} {
                error "group $name: interdigitated needs two devices or more"
            }

            # The device with most units fills what the others leave
            set ranked [lsort -decreasing -integer -stride 2 -index 1 \
                [concat {*}[lmap device $names {
                    list $device [dict get $devices $device units]
                }]]]
            set filler [lindex $ranked 0]
            set total 0
            foreach device $names {
                incr total [dict get $devices $device units]
            }
            set row [lrepeat $total $filler]
            set free {}
            for {set i 0} {$i < $total} {incr i} { lappend free $i }
            foreach {device units} [lrange $ranked 2 end] {
                set taken [spread $units [llength $free]]
                set slots [lmap index $taken { lindex $free $index }]
                foreach slot $slots { lset row $slot $device }
                set free [lmap slot $free {
                    if {$slot in $slots} continue
                    set slot
                }]
            }
            return [list $row]
        }
        default {
            error "group $name: unknown order '$order'"
        }
    }
}

# ---------------------------------------------------------------------------
# Group check
# ---------------------------------------------------------------------------
# Pure Tcl, so that the tclsh side refuses a bad sizing before Magic runs.
# Returns the rows of the group, left to right, as {device NAME} and
# {dummy NEIGHBOUR} entries.

proc nester::magic::group_rows {name group devices} {
    foreach key {devices order dummies dummy_net ring ring_net} {
        if {![dict exists $group $key]} {
            error "group $name has no $key"
        }
    }
    set members [dict create]
    foreach device [dict get $group devices] {
        if {![dict exists $devices $device]} {
            error "group $name names $device, which is not a device of the cell"
        }
        dict set members $device [dict get $devices $device]
    }
    set dummies [dict get $group dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "group $name: dummies must be a count, not '$dummies'"
    }
    set dummy_net [dict get $group dummy_net]
    set ring [dict get $group ring]
    set ring_net [dict get $group ring_net]

    # Body and dummies share the ring's well or substrate
    if {$ring ni {ntap ptap}} {
        error "group $name: unknown ring '$ring'"
    }
    set model [expr {$ring eq "ntap" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    dict for {device data} $members {
        if {[dict get $data model] ne $model} {
            error "group $name: $device is [dict get $data model], a $ring ring needs $model"
        }
        if {[dict get $data b] ne $ring_net} {
            error "group $name: body of $device is [dict get $data b], the ring is on $ring_net"
        }
    }
    if {$dummies > 0 && $dummy_net ne $ring_net} {
        error "group $name: dummy_net $dummy_net must be the ring net $ring_net,\
               because the dummies share the group's body"
    }

    set rows {}
    foreach row [unit_rows $name [dict get $group order] $members] {
        set entries {}
        for {set i 0} {$i < $dummies} {incr i} {
            lappend entries [list dummy [lindex $row 0]]
        }
        foreach device $row { lappend entries [list device $device] }
        for {set i 0} {$i < $dummies} {incr i} {
            lappend entries [list dummy [lindex $row end]]
        }
        lappend rows $entries
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Matched group
# ---------------------------------------------------------------------------
# Each row of units is a band: a gate channel above the row and a
# source-drain channel below it, one Metal2 track per net in each channel.
# Every terminal drops a Metal1 stub to its net's track with one via. The
# tracks run out through the right side of the ring, where the cell joins
# the tracks of one net. TOP is the top of the group's outer box and LEFT
# the left Activ edge of its units.

proc nester::magic::draw_group {name group devices left top} {
    set rows [group_rows $name $group $devices]
    set members [dict filter $devices script {device data} {
        expr {$device in [dict get $group devices]}
    }]
    set dummy_net [dict get $group dummy_net]
    set ring [dict get $group ring]
    set ring_net [dict get $group ring_net]

    set pitch [expr {[distance track_width] + [distance track_space]}]
    set half_track [expr {[distance track_width] / 2}]
    set half_stub [expr {[distance stub_width] / 2}]
    set half_via [expr {[distance via_size] / 2}]
    set inset [expr {[distance ring_clearance] + [distance ring_width] \
                     + ($ring eq "ntap" ? [distance well_margin] : 0)}]

    set y [expr {$top - $inset}]
    set tracks {}
    set device_box {}
    set vias {}
    set index 0
    set net_names {}
    set last [expr {[llength $rows] - 1}]
    set row_index -1

    foreach entries $rows {
        incr row_index

        # Nets of the two channels, with the ring net added once
        set gate_nets {}
        set channel_nets {}
        foreach entry $entries {
            lassign $entry kind device
            if {$kind eq "dummy"} {
                set gate $dummy_net
                set drain $dummy_net
                set source $dummy_net
            } else {
                set gate [dict get $members $device g]
                set drain [dict get $members $device d]
                set source [dict get $members $device s]
            }
            if {$gate ni $gate_nets} { lappend gate_nets $gate }
            foreach net [list $drain $source] {
                if {$net ni $channel_nets} { lappend channel_nets $net }
            }
        }
        if {$row_index == $last} {
            set all [concat $net_names $gate_nets $channel_nets]
            if {$ring_net ni $all} { lappend channel_nets $ring_net }
        }
        lappend net_names {*}$gate_nets {*}$channel_nets

        # Gate channel
        set gate_y [dict create]
        foreach net $gate_nets {
            dict set gate_y $net [expr {$y - $half_track}]
            set y [expr {$y - $pitch}]
        }
        set y [expr {$y + [distance track_space] - [distance row_clearance]}]

        # Units, top-aligned below the gate channel
        set x $left
        set placed {}
        foreach entry $entries {
            lassign $entry kind device
            set data [dict get $members $device]
            set unit [unit_transistor [dict get $data model] \
                          [dict get $data w] [dict get $data l]]
            lassign [dict get $unit active] ax1 ay1 ax2 ay2
            set height [expr {[lindex [dict get $unit bbox] 3] - $ay1}]
            if {$kind eq "dummy"} {
                set instance ${name}_dummy$index
            } else {
                set instance ${device}_$index
            }
            incr index
            lassign [place_unit $unit $instance $x [expr {$y - $height}]] dx dy bbox
            set device_box [union $device_box $bbox]
            lappend placed [list $entry $unit $dx $dy $bbox]
            set x [expr {$x + $ax2 - $ax1 + [distance unit_space]}]
        }
        set bottom [tcl::mathfunc::min {*}[lmap item $placed {
            lindex $item 4 1
        }]]

        # Source-drain channel
        set y [expr {$bottom - [distance row_clearance]}]
        set channel_y [dict create]
        foreach net $channel_nets {
            dict set channel_y $net [expr {$y - $half_track}]
            set y [expr {$y - $pitch}]
        }

        # Stubs and vias
        foreach item $placed {
            lassign $item entry unit dx dy
            lassign $entry kind device
            if {$kind eq "dummy"} {
                set nets [list D $dummy_net S $dummy_net G $dummy_net]
            } else {
                set data [dict get $members $device]
                set nets [list D [dict get $data d] S [dict get $data s] \
                               G [dict get $data g]]
            }
            foreach terminal {D S G} {
                lassign [shift [dict get $unit $terminal] $dx $dy] cx1 cy1 cx2 cy2
                set cx [expr {($cx1 + $cx2) / 2}]
                set cy [expr {($cy1 + $cy2) / 2}]
                set net [dict get $nets $terminal]
                if {$terminal eq "G"} {
                    set ty [dict get $gate_y $net]
                    set end [expr {$ty + $half_via + [distance via_end]}]
                } else {
                    set ty [dict get $channel_y $net]
                    set end [expr {$ty - $half_via - [distance via_end]}]
                }
                paint_box m1 [expr {$cx - $half_stub}] $cy [expr {$cx + $half_stub}] $end
                via via1 $cx $ty
                lappend vias $cx
            }
        }

        dict for {net ty} $gate_y { lappend tracks [list $net $ty] }
        dict for {net ty} $channel_y { lappend tracks [list $net $ty] }
    }

    return [enclose $ring $ring_net $tracks $vias $device_box \
        [expr {$y + [distance track_space]}] [expr {$top - $inset}] [distance ring_clearance]]
}

# The ring around a group's devices and tracks, BOTTOM to TOP, at CLEARANCE
# from them, joined to its net where that net's track crosses the right
# side. The tracks start just left of the first via. Returns the group's
# tracks, outer box, device box and ring.
proc nester::magic::enclose {ring ring_net tracks vias devices bottom top clearance} {
    set track_left [expr {[tcl::mathfunc::min {*}$vias] - [distance via_size] / 2 \
                          - [distance via_end] - [distance track_space]}]
    set content [union $devices [list $track_left $bottom [lindex $devices 2] $top]]
    set inner [grow $content $clearance]
    lassign [ring_extent $ring $inner] outer ring_x
    guard_ring $ring $inner
    foreach track $tracks {
        lassign $track net ty
        if {$net eq $ring_net} {
            via via1 $ring_x $ty
            break
        }
    }
    return [dict create \
        tracks  [lmap track $tracks { linsert $track end $track_left }] \
        outer   $outer \
        devices $devices \
        ring    $ring \
    ]
}
