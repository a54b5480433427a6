# ---------------------------------------------------------------------------
# size.tcl    device sizing of hnmc_opamp cells from gm/ID tables
# ---------------------------------------------------------------------------

namespace eval nester::size {
    variable grid 0.01
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc nester::size::round_up {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

proc nester::size::fmt {value} {
    return [format %.4g $value]
}

# Corner figures of one device, at the width and current found at tt: the
# table is read by ID/W at each corner's process and temperature.
proc nester::size::corner_figures {model id width l vds corners} {
    set figures {}
    foreach corner $corners {
        set name [dict get $corner name]
        set point [nester::gmid::lookup $model [dict get $corner process] \
            [dict get $corner temp] $l $vds idw [expr {$id / $width}]]
        dict set figures $name [dict create \
            vgs   [fmt [dict get $point vgs]] \
            vdsat [fmt [dict get $point vdsat]] \
            gmid  [fmt [dict get $point gmid]] \
            gm    [fmt [expr {[dict get $point gmid] * $id}]] \
            gds   [fmt [expr {[dict get $point gdsid] * $id}]] \
            cgg   [fmt [expr {[dict get $point cggw] * $width}]]]
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Finger width
# ---------------------------------------------------------------------------

# The tables hold one 10 um finger, and a narrow NMOS finger draws markedly
# less current per width at the same bias (about a third less at 1.8 um and
# L = 0.3 um). So the chosen fingers are simulated at the table's VGS and VDS
# at tt, 27 C, and the finger width is scaled until the current is within
# 1 %, in at most a fixed number of steps.
namespace eval nester::size {
    variable proportional_steps 6
    variable fit_steps     10
    variable fit_tolerance 0.01
}

proc nester::size::finger_op {name model units w l vgs vds} {
    set width [expr {$units * $w}]
    if {$model eq "sg13_lv_pmos"} {
        set prefix @n.xm1.nsg13_lv_pmos
        set body "vdd s 0 1.2\nvg s g $vgs\nvd s d $vds\nxm1 d g s s $model w=${width}u l=${l}u ng=$units"
    } elseif {$model eq "sg13_lv_nmos"} {
        set prefix @n.xm1.nsg13_lv_nmos
        set body "vg g 0 $vgs\nvd d 0 $vds\nxm1 d g 0 0 $model w=${width}u l=${l}u ng=$units"
    } else {
        error "no finger simulation for model '$model'"
    }
    set deck "* finger check of $name\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n$body\n"
    append deck ".control\nop\nlet fid = abs(${prefix}\[ids\])\n"
    append deck "let fgm = ${prefix}\[gm\]\nlet fgds = ${prefix}\[gds\]\n"
    append deck "print fid fgm fgds\n.endc\n.end\n"
    set figures [nester::spice::run size-$name $deck -expect {fid fgm fgds}]
    return [dict create id [dict get $figures fid] gm [dict get $figures fgm] \
        gds [dict get $figures fgds]]
}

# The finger width that draws ID at the table's VGS and VDS, within
# fit_tolerance. A narrow or short finger draws more or less than in
# proportion to its width: each step scales the width by the current's
# error, and after proportional_steps, once a step has gone past the
# target, by the slope of log current over log width between the last two
# steps. Widths are on the grid.
# A fit that stops outside the tolerance names the best width it reached.
proc nester::size::fit_finger {name model units w l vgs vds id maximum} {
    variable grid
    variable proportional_steps
    variable fit_steps
    variable fit_tolerance
    set last {}
    set best {}
    for {set step 1} {$step <= $fit_steps} {incr step} {
        set op [finger_op $name $model $units $w $l $vgs $vds]
        set ratio [expr {[dict get $op id] / $id}]
        if {$best eq "" || abs($ratio - 1) < abs([lindex $best 1] - 1)} { set best [list $w $ratio] }
        if {abs($ratio - 1) <= $fit_tolerance} {
            return [dict create w $w op $op steps $step]
        }
        set slope 1.0
        if {$last ne "" && $step > $proportional_steps} {
            lassign $last w0 ratio0
            if {$w0 != $w && ($ratio0 - 1) * ($ratio - 1) < 0} {
                set slope [expr {log($ratio / $ratio0) / log($w / $w0)}]
                # A slope outside 0.5 to 2 is noise of the grid, not the device
                set slope [expr {min(max($slope, 0.5), 2.0)}]
            }
        }
        set last [list $w $ratio]
        set next [expr {$grid * round($w * pow($ratio, -1.0 / $slope) / $grid)}]
        if {$next == $w} { set next [expr {$w + ($ratio < 1 ? $grid : -$grid)}] }
        set w $next
        if {$w > $maximum + 1e-9} {
            return -code error -errorcode [list NESTER FINGER_LIMIT $w] \
                "$name: finger width [fmt $w] um needed for [fmt $id] A is over\
                the $maximum um finger limit"
        }
    }
    lassign $best w ratio
    error "$name: the finger fit for [fmt $id] A stops after $fit_steps steps at\
        [fmt $w] um, [format %+.1f [expr {100 * ($ratio - 1)}]] % off, outside\
        [expr {100 * $fit_tolerance}] %"
}

# The unit count to try after a fit that stopped at the finger limit with
# UNITS fingers: at least one more, and as many as the width that the
# fit needed asks. Any other failure is raised again, and a fourth try at
# the limit is a refusal.
proc nester::size::more_units {message failure units maximum try} {
    set code [dict get $failure -errorcode]
    if {[lrange $code 0 1] ne {NESTER FINGER_LIMIT}} {
        return -options $failure $message
    }
    if {$try >= 4} {
        error "refused: $message, with $units fingers after $try unit counts"
    }
    return [expr {max($units + 1, int(ceil($units * [lindex $code 2] / $maximum - 1e-9)))}]
}

# A device given its partner's finger width (maximum "") is only simulated,
# so a matched pair or a sense copy keeps one unit finger.
proc nester::size::device {name model nets units w l id point role corners vds maximum} {
    # The table width that draws id at this bias; corners are read with it.
    set table_width [expr {$id / [dict get $point idw]}]
    if {$maximum eq ""} {
        set fit [dict create w $w op [finger_op $name $model $units $w $l \
            [dict get $point vgs] $vds]]
    } else {
        set fit [fit_finger $name $model $units $w $l [dict get $point vgs] $vds $id $maximum]
    }
    set op [dict get $fit op]
    set device [dict create model $model]
    foreach {terminal net} $nets { dict set device $terminal $net }
    dict set device units $units
    dict set device w [fmt [dict get $fit w]]
    dict set device l $l
    dict set device id [fmt [dict get $op id]]
    dict set device gmid [fmt [expr {[dict get $op gm] / [dict get $op id]}]]
    dict set device gm [fmt [dict get $op gm]]
    dict set device gds [fmt [dict get $op gds]]
    dict set device vgs [fmt [dict get $point vgs]]
    dict set device vdsat [fmt [dict get $point vdsat]]
    dict set device table_w [fmt $table_width]
    dict set device vds_table $vds
    dict set device role $role
    dict set device corners [corner_figures $model $id $table_width $l $vds $corners]
    return $device
}

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

# The pair sits deep in weak inversion for the input headroom at ss_cold,
# where gm/ID is nearly flat, so it may be placed by its current density
# (idw, A/um) instead of gm/ID. The unit count is even, so the
# common-centroid rows split each device in half.
proc nester::size::input_pair {spec corners} {
    variable grid
    set target [dict get $spec input_pair]
    set id [dict get $target id]
    set l [dict get $target l]
    set vds [dict get $target vds]

    if {[dict exists $target idw]} {
        set point [nester::gmid::lookup sg13_lv_pmos tt 27 $l $vds idw [dict get $target idw]]
    } else {
        set point [nester::gmid::lookup sg13_lv_pmos tt 27 $l $vds gmid [dict get $target gmid]]
    }
    set width [expr {$id / [dict get $point idw]}]
    set maximum [dict get $target max_finger]
    set units [expr {max([dict get $target min_units], 2 * int(ceil($width / $maximum / 2.0)))}]
    set w [round_up [expr {$width / $units}] $grid]
    set point [nester::gmid::lookup sg13_lv_pmos tt 27 $l $vds idw [expr {$id / ($units * $w)}]]

    # M120 takes the finger width fitted for M110, as a sense device does.
    set devices {}
    dict set devices M110 [device M110 sg13_lv_pmos {d d1 g inp s s b s} \
        $units $w $l $id $point input $corners $vds $maximum]
    dict set devices M120 [device M120 sg13_lv_pmos {d d2 g inn s s b s} \
        $units [dict get $devices M110 w] $l $id $point input $corners $vds ""]
    return [dict create \
        ports {inp inn d1 d2 s} \
        devices $devices \
        groups {pair {devices {M110 M120} order common_centroid dummies 1 dummy_net s ring ntap ring_net s}}]
}

# ---------------------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------------------

# Output and sense devices are unit fingers of one width, so the sense ratio
# 1/N is set by the finger count alone.
proc nester::size::output_stage {spec corners iq} {
    variable grid
    set target [dict get $spec output_stage]
    set gmid [dict get $target gmid]
    set l [dict get $target l]
    set vds [dict get $target vds]
    set ratio [dict get $target sense_ratio]
    set maximum [dict get $target max_finger]
    if {$ratio > 4 || $ratio < 1 || $ratio != int($ratio)} {
        error "sense ratio $ratio must be a whole number from 1 to 4"
    }

    set devices {}
    foreach {model output sense gate rail} {
        sg13_lv_pmos M400 M560 gp vdd
        sg13_lv_nmos M410 M590 gn vss
    } {
        set point [nester::gmid::lookup $model tt 27 $l $vds gmid $gmid]
        set width [expr {$iq / [dict get $point idw]}]
        set sense_units [expr {int(ceil($width / $ratio / $maximum))}]
        set sense_net [expr {$rail eq "vdd" ? "sp" : "sn"}]
        # A narrow finger can need more width than the table gives, so while
        # the fit runs past the finger limit the sense copy and its ratio of
        # output fingers are added to, as many as the width it needed asks
        for {set try 1} {1} {incr try} {
            set units [expr {$ratio * $sense_units}]
            set w [round_up [expr {$width / $units}] $grid]
            set at [nester::gmid::lookup $model tt 27 $l $vds idw [expr {$iq / ($units * $w)}]]
            if {![catch {device $output $model [list d out g $gate s $rail b $rail] \
                    $units $w $l $iq $at output $corners $vds $maximum} device failure]} break
            set sense_units [more_units $device $failure $sense_units $maximum $try]
        }
        set point $at
        dict set devices $output $device
        set w [dict get $devices $output w]
        dict set devices $sense [device $sense $model [list d $sense_net g $gate s $rail b $rail] \
            $sense_units $w $l [expr {$iq / $ratio}] $point sense $corners $vds ""]
    }
    return [dict create \
        ports {out gp gn sp sn vdd vss} \
        devices $devices \
        groups {
            pmos {devices {M400 M560} order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            nmos {devices {M410 M590} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }]
}

# ---------------------------------------------------------------------------
# Layout cells
# ---------------------------------------------------------------------------
# A layout cell is a cut of the whole amplifier's device table. Its ports
# are the nets its devices share with the other devices or with the
# amplifier's ports, signal nets in the order the devices name them, then
# the ring and body nets.

namespace eval nester::size {
    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        rppd         {p m body}
        cap_cmim     {c0 c1}
    }
    variable group_keys {devices order dummies dummy_net ring ring_net}
    variable array_keys {capacitors rows}
    variable row_keys   {resistors dummies dummy_net ring ring_net}
}

proc nester::size::device_nets {name device} {
    variable terminals
    set model [dict get $device model]
    if {![dict exists $terminals $model]} {
        error "$name has model '$model', whose terminals are not known"
    }
    return [lmap terminal [dict get $terminals $model] { dict get $device $terminal }]
}

proc nester::size::cut_ports {names amplifier rings} {
    set devices [dict get $amplifier devices]
    set outside [dict get $amplifier ports]
    dict for {name device} $devices {
        if {$name ni $names} { lappend outside {*}[device_nets $name $device] }
    }

    # Ring and body nets
    set bodies {}
    foreach name $names {
        set device [dict get $devices $name]
        foreach terminal {b body} {
            if {[dict exists $device $terminal]} { lappend bodies [dict get $device $terminal] }
        }
    }
    set supplies {}
    foreach net [concat $rings $bodies] {
        if {$net ni $supplies} { lappend supplies $net }
    }

    # Signal nets
    set signals {}
    foreach name $names {
        foreach net [device_nets $name [dict get $devices $name]] {
            if {$net in $outside && $net ni $supplies && $net ni $signals} {
                lappend signals $net
            }
        }
    }
    return [concat $signals $supplies]
}

# ENTRIES is the spec's layout_cells dict and AMPLIFIER the whole cell.
# EXISTING holds the cells sized before, whose names and devices are taken.
proc nester::size::layout_cells {design entries amplifier existing} {
    variable group_keys
    variable array_keys
    variable row_keys
    if {[catch {dict size $entries}]} {
        error "layout_cells of $design is not a dict"
    }
    set devices [dict get $amplifier devices]
    set owner [dict create]
    dict for {cell data} $existing {
        foreach name [dict keys [dict get $data devices]] { dict set owner $name $cell }
    }

    set cells [dict create]
    dict for {cell entry} $entries {
        if {[dict exists $existing $cell] || $cell eq $design} {
            error "layout cell $cell is already a cell of $design"
        }
        if {[catch {dict size $entry}]} {
            error "layout cell $cell is not a dict"
        }
        foreach key [dict keys $entry] {
            if {$key ni {devices groups arrays rows}} {
                error "layout cell $cell has unknown key '$key'"
            }
        }
        if {![dict exists $entry devices]} {
            error "layout cell $cell has no devices"
        }

        # Devices, each from one cell only
        set names [dict get $entry devices]
        if {![llength $names]} {
            error "layout cell $cell names no device"
        }
        set copied [dict create]
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "layout cell $cell names $name, which $design does not have"
            }
            if {[dict exists $owner $name]} {
                error "layout cell $cell names $name, which is in [dict get $owner $name] already"
            }
            dict set owner $name $cell
            dict set copied $name [dict get $devices $name]
        }

        # Groups, arrays and rows keep the spec's keys
        set cut [dict create ports {} devices $copied]
        set rings {}
        foreach {kind keys} [list groups $group_keys arrays $array_keys rows $row_keys] {
            if {![dict exists $entry $kind]} continue
            set parts [dict get $entry $kind]
            if {[catch {dict size $parts}]} {
                error "layout cell $cell: $kind is not a dict"
            }
            dict for {part data} $parts {
                if {[catch {dict size $data}]} {
                    error "layout cell $cell: [string range $kind 0 end-1] $part is not a dict"
                }
                foreach key [dict keys $data] {
                    if {$key ni $keys} {
                        error "layout cell $cell: [string range $kind 0 end-1] $part has unknown key '$key'"
                    }
                }
                if {[dict exists $data ring_net]} { lappend rings [dict get $data ring_net] }
            }
            dict set cut $kind $parts
        }
        dict set cut ports [cut_ports $names $amplifier $rings]
        nester::magic::check_cell $cell $cut
        dict set cells $cell $cut
    }
    return $cells
}

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

# Nested dicts go one key a line, so the file reads and diffs well.
proc nester::size::dict_text {value {indent ""}} {
    set lines {}
    dict for {key item} $value {
        if {[nested $key]} {
            lappend lines "$indent$key \{"
            lappend lines [dict_text $item "$indent    "]
            lappend lines "$indent\}"
        } else {
            lappend lines "$indent$key [list $item]"
        }
    }
    return [join $lines \n]
}

# Keys whose values are dicts of their own: sections, cells, devices and
# the corners of the limits file
namespace eval nester::size {
    variable sections {cells devices groups corners dimensioning rules predicted mismatch benches margins network reach classab_loop area_budget schematic}
    variable corner_names {}
}

proc nester::size::nested {key} {
    variable sections
    variable corner_names
    return [expr {$key in $sections || $key in $corner_names
        || [regexp {^[MRC][A-Z0-9]*$} $key] || [string match hnmc_* $key]
        || [string match miller_* $key]}]
}

proc nester::size::write {path design sizing} {
    set text "# [file tail $path]    sizing of $design, written by laz-nester size\n"
    append text [dict_text $sizing]\n
    nester::util::write_file $path $text
}

proc nester::cmd_size {args} {
    set design [lindex $args 0]
    set usage "usage: laz-nester size DESIGN ?-out FILE? ?-spec FILE? ?-limits FILE?"
    if {$design eq "" || [llength $args] % 2 == 0} { error $usage }
    set options [dict create -out build/size/$design.tcl -spec designs/$design/spec.tcl \
        -limits signoff/$design.limits.toml]
    foreach {key value} [lrange $args 1 end] {
        if {![dict exists $options $key]} { error $usage }
        dict set options $key $value
    }
    set spec [nester::util::read_dict [dict get $options -spec]]
    set corners [nester::util::corners [dict get $options -limits]]
    set size::corner_names [lmap corner $corners { dict get $corner name }]

    # A design of another topology has a sizer of its own
    if {[dict exists $spec topology] && [dict get $spec topology] ne "hnmc"} {
        set sizer ::nester::[dict get $spec topology]::size
        if {[info commands $sizer] eq ""} { error "no sizer for topology '[dict get $spec topology]'" }
        set sizing [$sizer $spec $corners]
        size::write [dict get $options -out] $design $sizing
        return
    }

    # A design that the network check refuses by at most retry_under degrees
    # is offered again with the margin of (6) raised to each value of
    # margin_6_retries in turn, before it is refused.
    set dimensioning [dict get $spec dimensioning]
    set retries {}
    set under 0
    if {[dict exists $dimensioning retry_under] != [dict exists $dimensioning margin_6_retries]} {
        error "spec dimensioning gives one of retry_under and margin_6_retries without the other"
    }
    if {[dict exists $dimensioning retry_under]} {
        set under [dict get $dimensioning retry_under]
        set retries [dict get $dimensioning margin_6_retries]
        foreach value [list $under {*}$retries] {
            if {![nester::util::is_number $value] || $value <= 0} {
                error "spec dimensioning: '$value' is not a positive number"
            }
        }
    }
    set minimum [dict get $dimensioning pm_min]
    set offers [linsert $retries 0 [dict get $dimensioning margin_6]]
    foreach margin $offers {
        dict set spec dimensioning margin_6 $margin
        if {![catch {size::hnmc $design $spec $corners} sizing failure]} {
            dict set sizing dimensioning margin_6 $margin
            break
        }
        set code [dict get $failure -errorcode]
        if {[lindex $code 0] ne "NESTER" || [lindex $code 1] ne "PHASE_MARGIN" ||
                $margin eq [lindex $offers end] || [lindex $code 2] < $minimum - $under} {
            return -options $failure $sizing
        }
        puts "laz-nester size: with margin_6 at $margin the phase margin reads\
            [lindex $code 2] degrees, under $minimum by at most $under, so it is sized again"
    }
    size::write [dict get $options -out] $design $sizing
    return
}

# The sizing of an HNMC amplifier from SPEC: the input pair, the
# dimensioning, the output stage, the whole amplifier, its layout cells and
# its floorplan
proc nester::size::hnmc {design spec corners} {
    # The output stage's idle current follows from gm10 of the dimensioning
    set pair [input_pair $spec $corners]
    set dimensions [::nester::amplifier::dimension $spec [dict get $pair devices M110 gm]]
    set iq [expr {[dict get $dimensions gm10] / (2.0 * [dict get $spec output_stage gmid])}]
    set output [output_stage $spec $corners $iq]
    set whole [::nester::amplifier::cell $spec $corners $dimensions $pair $output]

    # Every cell but the whole amplifier has a layout
    set cells [dict create \
        hnmc_input_pair   $pair \
        hnmc_output_stage $output]
    if {[dict exists $spec layout_cells]} {
        set cells [dict merge $cells [layout_cells $design \
            [dict get $spec layout_cells] [dict get $whole cell] $cells]]
    }
    set drawn [dict keys $cells]
    dict set cells $design [dict get $whole cell]
    set sizing [dict create design $design drawn_cells $drawn cells $cells]
    foreach key {dimensioning rules predicted mismatch benches} {
        dict set sizing $key [dict get $whole $key]
    }
    foreach key {area_budget classab_loop schematic} {
        if {[dict exists $spec $key]} { dict set sizing $key [dict get $spec $key] }
    }

    # The top cell renames the ports of the two cells that have their own
    if {[dict exists $spec floorplan]} {
        set floorplan [dict get $spec floorplan]
        dict set floorplan nets [dict create \
            hnmc_input_pair   [dict get $spec amplifier pair_nets] \
            hnmc_output_stage [dict get $spec amplifier output_nets]]
        dict set sizing floorplan $floorplan
        dict lappend sizing drawn_cells $design
    }
    return $sizing
}
