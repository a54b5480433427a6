# ---------------------------------------------------------------------------
# primitives.tcl    Magic drawing primitives for SG13G2 cells
# ---------------------------------------------------------------------------

namespace eval nester::magic {

    # -----------------------------------------------------------------------
    # Distances (um)
    # -----------------------------------------------------------------------
    # unit_space is the Activ gap between neighbouring unit devices. It is
    # twice the kit rule (0.21 um), which leaves room between the Metal1
    # stubs and their vias. resistor_gap is the rppd generator's own poly
    # gap, and resistor_space keeps a ring's implant 0.31 um clear of the
    # EXTBlock over an rppd row (EXTB.c).

    variable distances [dict create \
        unit_space      0.42 \
        row_clearance   0.30 \
        track_width     0.30 \
        track_space     0.30 \
        stub_width      0.26 \
        via_size        0.20 \
        via_end         0.05 \
        ring_width      0.30 \
        ring_contact    0.16 \
        ring_clearance  0.60 \
        ring_corner     0.40 \
        well_margin     0.31 \
        group_space     1.50 \
        join_clearance  1.00 \
        join_width      0.30 \
        join_pitch      0.70 \
        label_run       1.00 \
        resistor_gap    0.48 \
        resistor_space  0.60 \
        mim_gap         0.60 \
        mim_tab         1.00 \
        mim_strap       1.64 \
    ]

    variable units_per_um 200
    variable protos [dict create]
    variable workdir .
}

# ---------------------------------------------------------------------------
# Units and paint
# ---------------------------------------------------------------------------

proc nester::magic::setup {folder} {
    variable units_per_um
    variable workdir $folder
    file mkdir $workdir
    units internal
    drc off

    # Fixed seed and date, so that a rebuild gives the same GDS
    random seed 20250101
    gds datestamp 1
    set units_per_um [expr {round([magic::u2i 1.0])}]
    if {$units_per_um <= 0} {
        error "Magic reports no internal scale"
    }
}

# Named distance in internal units
proc nester::magic::distance {name} {
    variable distances
    return [to_internal [dict get $distances $name]]
}

proc nester::magic::to_internal {value} {
    variable units_per_um
    return [expr {round($value * $units_per_um)}]
}

proc nester::magic::to_um {value} {
    variable units_per_um
    return [format %.3f [expr {double($value) / $units_per_um}]]
}

proc nester::magic::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc nester::magic::union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc nester::magic::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                 [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc nester::magic::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                 [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Square via centred on X Y, with the metals around it left to the caller
proc nester::magic::via {type x y} {
    set half [expr {[distance via_size] / 2}]
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Generated cells
# ---------------------------------------------------------------------------
# A generated cell is saved once into the run folder and its .mag file is
# read back, because Magic has no command that lists the rectangles of a
# layer. Coordinates are returned in internal units.

proc nester::magic::read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Internal units per lambda, from "N Magic internal units = 1 Lambda"
    lassign [tech lambda] numerator denominator
    set scale [expr {double($denominator) / $numerator}]
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> top bottom]} {
        set scale [expr {$scale * $top / $bottom}]
    }

    set rects [dict create]
    set labels {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend box [expr {round($value * $scale)}]
            }
            dict lappend rects $layer $box
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} \
                $line -> type x1 y1 x2 y2 text]} {
            lappend labels [list $text $type \
                [expr {round(($x1 + $x2) * $scale / 2.0)}] \
                [expr {round(($y1 + $y2) * $scale / 2.0)}]]
        }
    }
    return [dict create rects $rects labels $labels]
}

# Rectangle of LAYER that holds point X Y, or the empty list
proc nester::magic::rect_at {rects layer x y} {
    if {![dict exists $rects $layer]} { return {} }
    foreach box [dict get $rects $layer] {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return $box
        }
    }
    return {}
}

# One cell of the kit generator DEVICE, made once for each parameter set.
# Returns its name, its box and its rectangles and labels, relative to the
# cell origin.
proc nester::magic::generate {device parameters} {
    variable protos
    variable workdir
    set key [list $device $parameters]
    if {[dict exists $protos $key]} {
        return [dict get $protos $key]
    }

    set parent [cellname list self]
    load nester_proto -silent
    box values 0 0 0 0
    set instance proto[dict size $protos]
    magic::gencell sg13g2::$device $instance {*}$parameters
    set cell [instance list celldef $instance]
    if {$cell eq ""} {
        error "generator $device gave no cell for $parameters"
    }
    box values 0 0 0 0
    getcell $cell child 0 0
    identify ${instance}_origin
    select cell ${instance}_origin
    set bbox [box values]
    select clear
    load $cell
    save [file join $workdir $cell]
    load $parent

    set mag [read_mag [file join $workdir $cell.mag]]
    set result [dict create cell $cell bbox $bbox \
        rects [dict get $mag rects] labels [dict get $mag labels]]
    dict set protos $key $result
    return $result
}

# ---------------------------------------------------------------------------
# Unit transistor
# ---------------------------------------------------------------------------
# One finger, gate contact on top only, no vias and no guard ring of its
# own. Returns the cell name with its box, the drain, source and gate
# contacts and the Activ extent, all relative to the cell origin.

proc nester::magic::unit_transistor {model w l} {
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "no unit generator for model $model"
    }
    set parameters [sg13g2::${model}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters m 1
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters viagate 0
    dict set parameters doports 1

    set generated [generate $model $parameters]
    set cell [dict get $generated cell]
    set rects [dict get $generated rects]
    set diffusion [expr {$model eq "sg13_lv_pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$model eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]

    set unit [dict create cell $cell model $model w $w l $l \
        bbox [dict get $generated bbox]]
    foreach label [dict get $generated labels] {
        lassign $label text type x y
        if {$text ni {D S G}} continue
        set box [rect_at $rects $type $x $y]
        if {$box eq ""} {
            error "label $text of $cell lies on no $type"
        }
        dict set unit $text $box
    }
    foreach terminal {D S G} {
        if {![dict exists $unit $terminal]} {
            error "generated $cell has no $terminal contact"
        }
    }

    set active {}
    foreach layer [list $diffusion $contact] {
        if {![dict exists $rects $layer]} {
            error "generated $cell has no $layer"
        }
        foreach box [dict get $rects $layer] {
            set active [union $active $box]
        }
    }
    dict set unit active $active
    return $unit
}

# Unit placed with its Activ lower-left corner at X Y. Returns the world
# offset of the cell origin and the instance box.
proc nester::magic::place_unit {unit name x y} {
    lassign [dict get $unit active] ax1 ay1
    set dx [expr {$x - $ax1}]
    set dy [expr {$y - $ay1}]
    box values $dx $dy $dx $dy
    getcell [dict get $unit cell] child 0 0
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    return [list $dx $dy $bbox]
}

# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
# Closed tap ring whose inner edge lies on the box INNER: Activ with the tap
# implant, Metal1 all round, and one contact row along each side. The
# contact rows stop short of the corners so that each stays one rectangle.
# An ntap ring also gets the n-well under it and everything inside.

# Outer box of the ring (well included) and the x centre of its right side
proc nester::magic::ring_extent {type inner} {
    set outer [grow $inner [distance ring_width]]
    if {$type eq "ntap"} {
        set outer [grow $outer [distance well_margin]]
    }
    set right [expr {[lindex $inner 2] + [distance ring_width] / 2}]
    return [list $outer $right]
}

proc nester::magic::guard_ring {type inner} {
    switch -- $type {
        ntap    { set diffusion nsd; set contact nsc }
        ptap    { set diffusion psd; set contact psc }
        default { error "unknown ring type $type" }
    }
    lassign $inner x1 y1 x2 y2
    lassign [grow $inner [distance ring_width]] X1 Y1 X2 Y2

    # Activ
    paint_box $diffusion $X1 $Y1 $X2 $y1
    paint_box $diffusion $X1 $y2 $X2 $Y2
    paint_box $diffusion $X1 $Y1 $x1 $Y2
    paint_box $diffusion $x2 $Y1 $X2 $Y2

    # Metal1
    set inset [expr {([distance ring_width] - [distance stub_width]) / 2}]
    lassign [grow [list $X1 $Y1 $X2 $Y2] -$inset] mx1 my1 mx2 my2
    paint_box m1 $mx1 $my1 $mx2 [expr {$y1 - $inset}]
    paint_box m1 $mx1 [expr {$y2 + $inset}] $mx2 $my2
    paint_box m1 $mx1 $my1 [expr {$x1 - $inset}] $my2
    paint_box m1 [expr {$x2 + $inset}] $my1 $mx2 $my2

    # Contact rows
    set half [expr {[distance ring_contact] / 2}]
    set corner [distance ring_corner]
    set xl [expr {($X1 + $x1) / 2}]
    set xr [expr {($X2 + $x2) / 2}]
    set yb [expr {($Y1 + $y1) / 2}]
    set yt [expr {($Y2 + $y2) / 2}]
    paint_box $contact [expr {$x1 + $corner}] [expr {$yb - $half}] \
                       [expr {$x2 - $corner}] [expr {$yb + $half}]
    paint_box $contact [expr {$x1 + $corner}] [expr {$yt - $half}] \
                       [expr {$x2 - $corner}] [expr {$yt + $half}]
    paint_box $contact [expr {$xl - $half}] [expr {$y1 + $corner}] \
                       [expr {$xl + $half}] [expr {$y2 - $corner}]
    paint_box $contact [expr {$xr - $half}] [expr {$y1 + $corner}] \
                       [expr {$xr + $half}] [expr {$y2 - $corner}]

    if {$type eq "ntap"} {
        paint_box nwell {*}[lindex [ring_extent $type $inner] 0]
    }
}

# Port label on a patch of LAYER painted in the current cell, so that the
# label never rests on a subcell's paint alone
proc nester::magic::port_label {net layer x y} {
    set half [expr {[distance via_size] / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] \
                     [expr {$x + $half}] [expr {$y + $half}]
    box values $x $y $x $y
    label $net c $layer
    select area label
    port make
    select clear
}
