# ---------------------------------------------------------------------------
# cell.tcl    cell assembly, net joins, ports and outputs
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Cell check
# ---------------------------------------------------------------------------
# Pure Tcl like the group check. Returns the nets that get a track.

proc nester::magic::check_cell {cell entry} {
    foreach key {ports devices} {
        if {![dict exists $entry $key]} {
            error "cell $cell has no $key"
        }
    }
    set devices [dict get $entry devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        error "cell $cell: devices is not a dict of devices"
    }
    dict for {device data} $devices {
        if {[catch {dict size $data}]} {
            error "cell $cell: $device is not a dict"
        }
    }
    set kind [cell_kind $cell $entry]
    set parts [dict get $entry $kind]
    if {[catch {dict size $parts}] || [dict size $parts] == 0} {
        error "cell $cell: $kind is not a dict of $kind"
    }
    switch -- $kind {
        groups { set nets [check_groups $cell $devices $parts] }
        arrays { set nets [check_arrays $cell $devices $parts] }
        rows   { set nets [check_rows $cell $devices $parts] }
    }

    set ports [dict get $entry ports]
    if {[llength $ports] == 0} {
        error "cell $cell has no ports"
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "cell $cell: port $port is on no device terminal or ring"
        }
    }
    return [lsort -unique $nets]
}

# The one key of groups, arrays or rows that a cell entry is drawn from
proc nester::magic::cell_kind {cell entry} {
    set kinds {}
    foreach key {groups arrays rows} {
        if {[dict exists $entry $key]} { lappend kinds $key }
    }
    if {[llength $kinds] != 1} {
        error "cell $cell needs one of groups, arrays or rows, not [expr {[llength $kinds] ? [join $kinds { and }] : {none}}]"
    }
    return [lindex $kinds 0]
}

# Transistors in matched groups. Returns the nets that get a track.
proc nester::magic::check_groups {cell devices groups} {
    set number {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    dict for {device data} $devices {
        foreach key {model d g s b units w l} {
            if {![dict exists $data $key]} {
                error "cell $cell: $device has no $key"
            }
        }
        set model [dict get $data model]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            error "cell $cell: $device has model '$model', which has no unit layout"
        }
        set units [dict get $data units]
        if {![string is integer -strict $units] || $units < 1} {
            error "cell $cell: $device has units '$units', not a positive count"
        }
        foreach {key least} {w 0.15 l 0.13} {
            set value [dict get $data $key]
            if {![regexp $number $value] || $value < $least} {
                error "cell $cell: $device has $key '$value', not a size of at least $least um"
            }
        }
    }

    set owner [dict create]
    set nets {}
    dict for {group data} $groups {
        group_rows $group $data $devices
        foreach device [dict get $data devices] {
            if {[dict exists $owner $device]} {
                error "cell $cell: $device is in groups [dict get $owner $device] and $group"
            }
            dict set owner $device $group
            foreach terminal {d g s} {
                lappend nets [dict get $devices $device $terminal]
            }
        }
        lappend nets [dict get $data ring_net]
        if {[dict get $data dummies] > 0} {
            lappend nets [dict get $data dummy_net]
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists $owner $device]} {
            error "cell $cell: $device is in no group, and only groups have a layout"
        }
    }
    return $nets
}

# Capacitors in arrays of equal units, each net of a plate in one piece.
# Returns the nets of the plates.
proc nester::magic::check_arrays {cell devices arrays} {
    if {[dict size $arrays] != 1} {
        error "cell $cell has [dict size $arrays] arrays, and a cell holds one"
    }
    set owner [dict create]
    set nets {}
    dict for {array data} $arrays {
        if {[catch {dict size $data}]} {
            error "cell $cell: array $array is not a dict"
        }
        set slots [mim_slots $array $data $devices]
        mim_check $array $slots $devices
        foreach capacitor [dict get $data capacitors] {
            if {[dict exists $owner $capacitor]} {
                error "cell $cell: $capacitor is in arrays [dict get $owner $capacitor] and $array"
            }
            dict set owner $capacitor $array
            lappend nets [dict get $devices $capacitor c0] [dict get $devices $capacitor c1]
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists $owner $device]} {
            error "cell $cell: $device is in no array, and only arrays have a layout"
        }
    }
    return $nets
}

# ---------------------------------------------------------------------------
# Cell from its sizing entry
# ---------------------------------------------------------------------------
# Groups are stacked top to bottom in the order of the sizing dict. Every
# track runs out to a common exit on the right, where nets with more than
# one track are joined by a Metal3 column and the ports are labelled.

proc nester::magic::draw_cell {cell entry} {
    check_cell $cell $entry
    set devices [dict get $entry devices]
    set kind [cell_kind $cell $entry]
    if {$kind eq "arrays"} {
        load $cell -silent
        dict for {array data} [dict get $entry arrays] {
            set slots [mim_slots $array $data $devices]
            set bbox [mim_draw $array $slots $devices [dict get $entry ports]]
            set units [mim_units $array $slots $devices]
        }
        return [dict create groups {} bbox $bbox units $units]
    }

    load $cell -silent
    set top 0
    set drawn [dict create]
    set tracks {}
    set right {}
    dict for {group data} [dict get $entry $kind] {
        if {$kind eq "rows"} {
            set result [draw_resistor_row $group $data $devices 0 $top]
        } else {
            set result [draw_group $group $data $devices 0 $top]
        }
        dict set drawn $group $result
        lappend tracks {*}[dict get $result tracks]
        lassign [dict get $result outer] x1 y1 x2 y2
        lappend right $x2
        set top [expr {$y1 - [distance group_space]}]
    }

    # Join columns
    set exit [expr {[tcl::mathfunc::max {*}$right] + [distance join_clearance]}]
    set levels [dict create]
    foreach track $tracks {
        lassign $track net y
        dict lappend levels $net $y
    }
    set columns [dict create]
    set column_x [expr {$exit + [distance join_width] / 2}]
    dict for {net ys} $levels {
        if {[llength $ys] > 1} {
            dict set columns $net $column_x
            set column_x [expr {$column_x + [distance join_pitch]}]
        }
    }
    set end [expr {$column_x - [distance join_width] / 2 + [distance label_run]}]

    # Tracks
    set half_track [expr {[distance track_width] / 2}]
    foreach track $tracks {
        lassign $track net y left
        paint_box m2 $left [expr {$y - $half_track}] $end [expr {$y + $half_track}]
    }

    set half_join [expr {[distance join_width] / 2}]
    dict for {net x} $columns {
        set ys [dict get $levels $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $half_track}]
        paint_box m3 [expr {$x - $half_join}] $low [expr {$x + $half_join}] $high
        foreach y $ys { via via2 $x $y }
    }

    # Ports on the first track of their net
    set label_x [expr {$end - [distance label_run] / 2}]
    set pins {}
    foreach port [dict get $entry ports] {
        if {![dict exists $levels $port]} {
            error "cell $cell: port $port has no track"
        }
        set y [lindex [dict get $levels $port] 0]
        port_label $port m2 $label_x $y
        lappend pins [list $port m2 $label_x $y]
    }

    select top cell
    set bbox [box values]
    select clear
    return [dict create groups $drawn bbox $bbox pins $pins]
}

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

proc nester::magic::write_groups {path cell drawn} {
    set handle [open $path w]
    puts $handle "# $cell matched groups: name, ring, device box in um (dummies included)"
    dict for {group data} $drawn {
        set box [lmap value [dict get $data devices] { to_um $value }]
        puts $handle [join [list $group [dict get $data ring] {*}$box] " "]
    }
    close $handle
}

# Builds CELLS of the sizing dict into CELL.gds and CELL.groups in OUTDIR.
# The design itself is the top cell, drawn from its floorplan once every
# cell that it places is drawn.
proc nester::magic::build {sizing cells outdir} {
    setup $outdir
    set entries [dict get $sizing cells]
    set design [dict get $sizing design]
    set order [lsearch -all -inline -not -exact $cells $design]
    if {$design in $cells} {
        set placed [floorplan_cells [dict get $sizing floorplan]]
        foreach cell $placed {
            if {$cell ni $order} { lappend order $cell }
        }
    }
    set results [dict create]
    foreach cell $order {
        if {![dict exists $entries $cell]} {
            error "cell $cell is not in the sizing"
        }
        set result [draw_cell $cell [dict get $entries $cell]]
        dict set results $cell $result
        if {$cell ni $cells} continue
        gds write [file join $outdir $cell.gds]
        if {[dict size [dict get $result groups]]} {
            write_groups [file join $outdir $cell.groups] $cell [dict get $result groups]
        }
        set size [lmap value [dict get $result bbox] { to_um $value }]
        puts "nester: $cell box $size"
    }
    if {$design ni $cells} return

    set plan [top_plan $design [dict get $sizing floorplan] [dict filter $results script {cell result} {
        expr {$cell in $placed}
    }]]
    set bbox [draw_top $plan]
    gds write [file join $outdir $design.gds]
    set drawn [dict create]
    dict for {cell result} $results { dict set drawn $cell [dict get $result groups] }
    write_groups [file join $outdir $design.groups] $design [top_groups $plan $drawn]
    set size [lmap value $bbox { to_um $value }]
    puts "nester: $design box $size"
    puts "nester: $design overlap [top_overlap $plan]"
}

# The cells that a floorplan places, in its order
proc nester::magic::floorplan_cells {floorplan} {
    set cells {}
    foreach row {above below} {
        if {![dict exists $floorplan $row]} { error "floorplan has no $row" }
        foreach stack [dict get $floorplan $row] {
            if {[catch {dict get $stack cells} members]} { error "floorplan: a stack of row $row has no cells" }
            lappend cells {*}$members
            if {[dict exists $stack over]} { lappend cells [dict get $stack over] }
        }
    }
    return $cells
}
