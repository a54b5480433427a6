# ---------------------------------------------------------------------------
# amplifier.tcl    HNMC dimensioning and sizing of the whole amplifier
# ---------------------------------------------------------------------------

namespace eval nester::amplifier {
    variable pi [expr {acos(-1)}]

    # rppd and cap_cmim, as the kit's models give them at the typical corner.
    # A cap_cmim is at most 30 um square, the largest that Magic's generator
    # draws.
    variable rppd_sheet   260.0
    variable rppd_head    70e-6
    variable cmim_area    1.5e-15
    variable cmim_edge    40e-18
    variable cmim_max     30.0
    variable cmim_min     7.0
}

# ---------------------------------------------------------------------------
# Dimensioning
# ---------------------------------------------------------------------------

# The rules of the HNMC paper, with cl counting Cm3 and the output wiring.
# (6) is held with the margin margin_6, (7) with the factor factor_7, and
# gm20 is factor_5 times the maximally flat value of (5).
proc nester::amplifier::dimension {spec gm40} {
    variable pi
    set target [dict get $spec dimensioning]
    foreach key {ugf margin_6 factor_5 factor_7 cm3_over_cm2 cm1 wiring_out} {
        if {![dict exists $target $key]} { error "spec has no dimensioning $key" }
        set $key [dict get $target $key]
    }
    set wt [expr {2 * $pi * $ugf}]
    set cm3 [expr {$gm40 / $wt}]
    set cl [expr {[dict get $spec load_c] + $cm3 + $wiring_out}]
    set gm10 [expr {$margin_6 * 4 * $cl * $wt}]
    set gm30 [expr {$factor_7 * $gm10 * $cm3 / $cl}]
    set cm2 [expr {$cm3 / $cm3_over_cm2}]
    set gm20 [expr {$factor_5 * $gm10 * $cm1 * $cm2 / (2 * $cl * $cm3)}]
    return [dict create wt $wt cl $cl gm40 $gm40 gm10 $gm10 gm20 $gm20 gm30 $gm30 \
        cm1 $cm1 cm2 $cm2 cm3 $cm3]
}

# The three rules with the values that the sizing reached
proc nester::amplifier::rules {gms caps cl} {
    dict with gms {}
    dict with caps {}
    set wt [expr {$gm40 / $cm3}]
    return [dict create \
        rule5_left  [expr {$gm20 * $cm3 / ($cm1 * $cm2)}] \
        rule5_right [expr {$gm10 / (2 * $cl)}] \
        rule6_wt    $wt \
        rule6_bound [expr {$gm10 / (4 * $cl)}] \
        rule6_margin [expr {$gm10 / (4 * $cl) / $wt}] \
        rule7_left  [expr {$gm30 / $cm3}] \
        rule7_bound [expr {$gm10 / $cl}] \
        rule7_factor [expr {$gm30 / $cm3 / ($gm10 / $cl)}]]
}

# ---------------------------------------------------------------------------
# Passives
# ---------------------------------------------------------------------------

# rppd of one width, its length from the sheet resistance and head
proc nester::amplifier::resistor {name nets body resistance width} {
    variable rppd_sheet
    variable rppd_head
    set w [expr {$width * 1e-6}]
    set length [expr {($resistance - $rppd_head / $w) * ($w + 6e-9) / $rppd_sheet * 1e6}]
    if {$length < 0.5} { error "$name: [format %.0f $resistance] Ohm needs under 0.5 um of rppd" }
    set device [dict create model rppd]
    foreach {terminal net} $nets { dict set device $terminal $net }
    dict set device body $body
    dict set device w [nester::size::fmt $width]
    dict set device l [format %.2f $length]
    dict set device bends 0
    dict set device r [nester::size::fmt $resistance]
    return $device
}

# A square cap_cmim, its side solved from the area and edge terms
proc nester::amplifier::capacitor {name nets capacitance} {
    variable cmim_area
    variable cmim_edge
    variable cmim_max
    variable cmim_min
    set a $cmim_area
    set b [expr {4 * $cmim_edge}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $a * $capacitance)) / (2 * $a)}]
    set side [expr {0.1 * round($side * 10)}]
    if {$side > $cmim_max || $side < $cmim_min} {
        error "$name: a square of [format %.1f $side] um for [format %.3g $capacitance] F\
            is outside $cmim_min to $cmim_max um"
    }
    set device [dict create model cap_cmim]
    foreach {terminal net} $nets { dict set device $terminal $net }
    dict set device units 1
    dict set device w [format %.1f $side]
    dict set device l [format %.1f $side]
    dict set device c [nester::size::fmt [cmim_value $side]]
    dict set device c_target [nester::size::fmt $capacitance]
    return $device
}

# Capacitance of a square cap_cmim of SIDE um
proc nester::amplifier::cmim_value {side} {
    variable cmim_area
    variable cmim_edge
    return [expr {$cmim_area * $side * $side + 4 * $cmim_edge * $side}]
}

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------

# Every family of capacitors is drawn from one square cap_cmim unit, so that
# their ratios hold over process. The unit is the smallest capacitor of the
# family split into as few equal parts as keep each at most unit_max, and
# every capacitor takes the whole number of units nearest its target. The
# drawn value replaces the square's, and the deviation from the target is
# kept.
proc nester::amplifier::arrays {families devices} {
    if {[catch {dict size $families}]} { error "capacitor_arrays is not a dict" }
    set owner {}
    dict for {family entry} $families {
        if {[catch {dict size $entry}] || ![dict exists $entry capacitors] || ![dict exists $entry unit_max]} {
            error "capacitor array $family needs capacitors and unit_max"
        }
        set most [dict get $entry unit_max]
        if {![nester::util::is_number $most] || $most <= 0} {
            error "capacitor array $family: unit_max '$most' is not a capacitance"
        }
        set names [dict get $entry capacitors]
        if {![llength $names]} { error "capacitor array $family names no capacitor" }
        set least {}
        foreach name $names {
            if {![dict exists $devices $name]} { error "capacitor array $family: no device $name" }
            if {[dict get $devices $name model] ne "cap_cmim"} {
                error "capacitor array $family: $name is not a cap_cmim"
            }
            if {[dict exists $owner $name]} {
                error "capacitor array $family: $name is in [dict get $owner $name] already"
            }
            dict set owner $name $family
            set value [dict get $devices $name c_target]
            if {$least eq "" || $value < $least} { set least $value }
        }
        set parts [expr {int(ceil($least / $most - 1e-9))}]
        set unit [capacitor $family {} [expr {$least / $parts}]]
        set unit_c [cmim_value [dict get $unit w]]
        foreach name $names {
            set device [dict get $devices $name]
            set sized [dict get $device c_target]
            set count [expr {max(1, int(round($sized / $unit_c)))}]
            set drawn [expr {$count * $unit_c}]
            dict set device units $count
            dict set device w [dict get $unit w]
            dict set device l [dict get $unit l]
            dict set device c [nester::size::fmt $drawn]
            dict set device deviation_pct [format %.2f [expr {100 * ($drawn / $sized - 1)}]]
            dict set device array $family
            dict set devices $name $device
        }
    }
    return $devices
}

# The capacitors as drawn: those of FAMILIES in their arrays, and every
# other one as an array of its own, of as few units as the largest square
# allows
proc nester::amplifier::drawn {devices families} {
    variable cmim_max
    set covered {}
    dict for {family entry} $families {
        if {![catch {dict get $entry capacitors} names]} { lappend covered {*}$names }
    }
    dict for {name device} $devices {
        if {[dict get $device model] ne "cap_cmim" || $name in $covered} continue
        dict set families $name [dict create capacitors $name unit_max [cmim_value $cmim_max]]
    }
    return [arrays $families $devices]
}

# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------

# A current, resistance or capacitance of the table is an expression of the
# dimensioning's values, such as {$iq / $sense_ratio}.
proc nester::amplifier::value {name text values} {
    dict with values {}
    if {[catch {expr $text} result]} { error "$name: cannot evaluate '$text': $result" }
    if {![string is double -strict $result] || $result <= 0} {
        error "$name: '$text' gives $result, not a positive number"
    }
    return $result
}

# Every transistor takes its gm/ID and L from its entry and its width from
# the table at tt, and its current from 'current' or from 'gm' over gm/ID.
# A device 'like' another takes its partner's L, finger width and table
# point with 'units' fingers (or 'ratio' times its own, or as many as carry
# its 'current' nearest), so mirrors, sense copies and pairs stay
# unit-matched. A device 'mirror' of another takes its partner's L and VGS
# at any width. A device with a fixed 'w' (a switch) is not fitted.
proc nester::amplifier::size_devices {table values corners} {
    variable ::nester::size::grid
    set devices {}
    set points {}
    foreach {name entry} $table {
        set model [dict get $entry model]
        set nets [dict get $entry nets]
        set role [expr {[dict exists $entry role] ? [dict get $entry role] : "device"}]
        switch -- $model {
            rppd {
                dict set devices $name [resistor $name $nets [dict get $entry body] \
                    [value $name [dict get $entry resistance] $values] [dict get $entry w]]
                dict set devices $name role $role
                continue
            }
            cap_cmim {
                set device [dict create model cap_cmim]
                foreach {terminal net} $nets { dict set device $terminal $net }
                dict set device c_target [nester::size::fmt [value $name [dict get $entry capacitance] $values]]
                dict set device role $role
                dict set devices $name $device
                continue
            }
            sg13_lv_nmos - sg13_lv_pmos {}
            default { error "$name: unknown model '$model'" }
        }

        if {[dict exists $entry w]} {
            set device [dict create model $model]
            foreach {terminal net} $nets { dict set device $terminal $net }
            dict set device units [dict get $entry units]
            dict set device w [dict get $entry w]
            dict set device l [dict get $entry l]
            dict set device role $role
            dict set devices $name $device
            continue
        }

        set vds [dict get $entry vds]
        if {[dict exists $entry like]} {
            set partner [dict get $entry like]
            if {![dict exists $points $partner]} { error "$name: partner $partner is not sized before it" }
            set other [dict get $devices $partner]
            if {[dict get $other model] ne $model} { error "$name: partner $partner is another model" }
            if {[dict exists $entry ratio]} {
                set units [expr {[dict get $entry ratio] * [dict get $other units]}]
                if {abs($units - round($units)) > 1e-6} {
                    error "$name: ratio [dict get $entry ratio] of $partner gives [format %g $units] fingers"
                }
                set units [expr {int(round($units))}]
            } elseif {[dict exists $entry current]} {
                # The fingers of the partner's that carry the current nearest
                # to the target
                set unit [expr {[dict get $other id_target] / double([dict get $other units])}]
                set units [expr {max(1, int(round([value $name [dict get $entry current] $values] / $unit)))}]
            } else {
                set units [dict get $entry units]
            }
            set point [dict get $points $partner]
            set id [expr {$units * [dict get $other id_target] / [dict get $other units]}]
            set device [nester::size::device $name $model $nets $units [dict get $other w] \
                [dict get $other l] $id $point $role $corners $vds ""]
            dict set device id_target [nester::size::fmt $id]
            dict set devices $name $device
            dict set points $name $point
            dict set values i_$name [dict get $device id]
            continue
        }

        if {[dict exists $entry gm]} {
            set gmid [value $name [dict get $entry gmid] $values]
            set id [expr {[value $name [dict get $entry gm] $values] / $gmid}]
        } else {
            set id [value $name [dict get $entry current] $values]
        }
        if {[dict exists $entry mirror]} {
            set partner [dict get $entry mirror]
            if {![dict exists $points $partner]} { error "$name: partner $partner is not sized before it" }
            set l [dict get $devices $partner l]
            set point [nester::gmid::lookup $model tt 27 $l $vds vgs [dict get $points $partner vgs]]
        } else {
            set l [dict get $entry l]
            set point [nester::gmid::lookup $model tt 27 $l $vds gmid \
                [value $name [dict get $entry gmid] $values]]
        }
        set width [expr {$id / [dict get $point idw]}]
        set maximum [expr {[dict exists $entry max_finger] ? [dict get $entry max_finger] : 5.0}]
        set units [expr {int(ceil($width / $maximum - 1e-9))}]
        if {[dict exists $entry units]} { set units [expr {max($units, [dict get $entry units])}] }

        # A narrow NMOS finger can need more width than the table gives, so
        # fingers are added when the fit runs past the limit.
        for {set try 1} {1} {incr try} {
            set w [nester::size::round_up [expr {max($width / $units, 0.3)}] $grid]
            set at [nester::gmid::lookup $model tt 27 $l $vds idw [expr {$id / ($units * $w)}]]
            if {![catch {nester::size::device $name $model $nets $units $w $l $id $at $role \
                    $corners $vds $maximum} device failure]} break
            set units [nester::size::more_units $device $failure $units $maximum $try]
        }
        set point $at
        dict set device id_target [nester::size::fmt $id]
        dict set devices $name $device
        dict set points $name $point
        dict set values i_$name [dict get $device id]
    }
    return $devices
}

# ---------------------------------------------------------------------------
# Small-signal network at the corners
# ---------------------------------------------------------------------------

# gm, gds and cgg of a transistor at one corner, at its tt table width and
# at SCALE times its current
proc nester::amplifier::small_signal {device corner scale} {
    set id [expr {$scale * [dict get $device id]}]
    set width [dict get $device table_w]
    set point [nester::gmid::lookup [dict get $device model] [dict get $corner process] \
        [dict get $corner temp] [dict get $device l] [dict get $device vds_table] \
        idw [expr {$id / $width}]]
    return [dict create \
        gm  [expr {[dict get $point gmid] * $id}] \
        gds [expr {[dict get $point gdsid] * $id}] \
        cgg [expr {[dict get $point cggw] * $width}]]
}

# The conductance that the drains on NODE present. A device whose source is
# another inner node is a cascode, and its gds is divided by its gain.
proc nester::amplifier::node_conductance {node devices figures} {
    set total 0.0
    dict for {name device} $devices {
        if {![dict exists $figures $name]} continue
        if {[dict get $device d] ne $node || [dict get $device g] eq $node} continue
        set gds [dict get $figures $name gds]
        set source [dict get $device s]
        if {$source ni {vdd vss}} {
            set below 0.0
            dict for {other item} $devices {
                if {![dict exists $figures $other] || $other eq $name} continue
                if {[dict get $item d] eq $source} {
                    set below [expr {$below + [dict get $figures $other gds]}]
                }
            }
            set gds [expr {$gds * max($below, 1e-12) / [dict get $figures $name gm]}]
        }
        set total [expr {$total + $gds}]
    }
    if {$total <= 0} { error "no drain conductance on $node" }
    return $total
}

# The capacitance on NODE: the gate capacitance of every device whose gate
# is on it, and of every cascode whose source is on it (its gate held, its
# cgs is most of its cgg), and WIRING. Drain junctions are not counted.
proc nester::amplifier::node_capacitance {node devices figures wiring} {
    set total $wiring
    dict for {name device} $devices {
        if {![dict exists $figures $name]} continue
        if {[dict get $device g] eq $node ||
                ([dict get $device s] eq $node && [dict get $device d] ne $node)} {
            set total [expr {$total + [dict get $figures $name cgg]}]
        }
    }
    return $total
}

# One stage dict of the network at a corner, with the output stage at SCALE
# of its idle current there and the input pair at its tail current there,
# both as fractions of the design current in CURRENTS. STAGES names the
# device of each transconductance, and with gm130 the devices of the folded
# stage 1. WIRING is {NODE OUT}: the wiring on each inner node and on out.
proc nester::amplifier::network_stage {spec devices stages corner scale currents wiring} {
    set figures {}
    set output [list [dict get $stages gm400] [dict get $stages gm410] \
        {*}[dict get $spec dimensioning output_copies]]
    set pair [list [dict get $stages gm40] {*}[dict get $spec dimensioning pair_copies]]
    dict for {name device} $devices {
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        if {![dict exists $device table_w]} continue
        set factor 1.0
        if {$name in $output} { set factor [expr {$scale * [dict get $currents output]}] }
        if {$name in $pair} { set factor [dict get $currents pair] }
        dict set figures $name [small_signal $device $corner $factor]
    }
    lassign $wiring on_node on_out
    set capscale [dict get {typ 1.0 wcs 1.1 bcs 0.9} \
        [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]]

    set stage {}
    foreach key {gm40 gm240 gm250 gm300 gm310 gm400 gm410} {
        dict set stage $key [dict get $figures [dict get $stages $key] gm]
    }
    foreach {key node} {go1 n1 go2a n2a go2b n2b go3p gp go3n gn go4 out} {
        dict set stage $key [node_conductance $node $devices $figures]
    }
    set nodes {c1 n1 c2a n2a c2b n2b cgp gp cgn gn}
    if {[dict exists $stages gm130]} {
        foreach key {gm130 gm150 gm160 gm180} {
            dict set stage $key [dict get $figures [dict get $stages $key] gm]
        }
        lappend nodes cfa fa cfb fb cdm dm
    }
    foreach {key node} $nodes {
        dict set stage $key [node_capacitance $node $devices $figures $on_node]
    }
    dict set stage cout $on_out
    foreach {key name} [dict get $spec dimensioning capacitors] {
        dict set stage $key [expr {$capscale * [dict get $devices $name c]}]
    }
    dict set stage rl [dict get $spec load_r]
    dict set stage cl [dict get $spec load_c]
    return $stage
}

# Network figures at every corner and idle-current scale. The network check
# takes the wiring that the spec assumes on every node, and a design under
# pm_min anywhere is refused, naming the corner. The predictions are made
# for the schematic, which has no wiring: the network without it at the
# idle current, and the pole and the mid-band gain of the pole bench read
# from the same network driven at out. Each corner's network goes into the
# predictions, so that they can be made again with the wiring of a layout.
proc nester::amplifier::evaluate {spec devices corners} {
    set stages [dict get $spec dimensioning stages]
    set scales [dict get $spec dimensioning iq_scales]
    set code [dict get $spec benches trim]
    set assumed [list [dict get $spec dimensioning wiring_node] [dict get $spec dimensioning wiring_out]]
    set cases {}
    set bare {}
    set idle {}
    foreach corner $corners {
        set name [dict get $corner name]
        set iq [idle_current $spec $devices $corner $code]
        dict set idle $name $iq
        set currents [dict create \
            output [expr {$iq / [dict get $devices [dict get $stages gm400] id]}] \
            pair   [expr {[tail_current $devices $corner] / [dict get $devices M100 id]}]]
        foreach scale $scales {
            dict set cases $name-$scale \
                [network_stage $spec $devices $stages $corner $scale $currents $assumed]
        }
        dict set bare $name [network_stage $spec $devices $stages $corner 1.0 $currents {0 0}]
    }
    set figures [nester::network::evaluate [dict merge $cases $bare]]
    set poles [nester::network::poles $bare]

    set minimum [dict get $spec dimensioning pm_min]
    set low {}
    set predicted {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach scale $scales {
            set margin [dict get $figures $name-$scale phase_margin_deg]
            dict set predicted $name margins $scale [format %.2f $margin]
            if {$margin < $minimum} {
                lappend low "[format %.1f $margin] degrees at $name with the idle current at $scale"
            }
        }
        foreach key {gain_db ugf_hz phase_margin_deg gain_margin_db} {
            dict set predicted $name $key [nester::size::fmt [dict get $figures $name $key]]
        }
        foreach key {pole_hz midband_db} {
            dict set predicted $name $key [nester::size::fmt [dict get $poles $name $key]]
        }
        dict set predicted $name iq_a [nester::size::fmt [dict get $idle $name]]
        dict set predicted $name network [dict map {key value} [dict get $bare $name] {
            nester::size::fmt $value
        }]
    }
    return [list $predicted $low]
}

# ---------------------------------------------------------------------------
# Whole amplifier
# ---------------------------------------------------------------------------

# Devices of a sub-cell, with its nets renamed to the amplifier's
proc nester::amplifier::renamed {celldict nets} {
    set devices {}
    dict for {name device} [dict get $celldict devices] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {[dict exists $nets $net]} { dict set device $terminal [dict get $nets $net] }
        }
        dict set devices $name $device
    }
    return $devices
}

proc nester::amplifier::cell {spec corners dimensions pair output} {
    set target [dict get $spec amplifier]
    set devices [renamed $pair [dict get $target pair_nets]]
    dict for {name device} [renamed $output [dict get $target output_nets]] {
        dict set devices $name $device
    }

    # Values the table's expressions read
    set values $dimensions
    dict set values iq [dict get $output devices M400 id]
    dict set values i_in [dict get $pair devices M110 id]
    dict set values ibias [dict get $spec ibias]
    dict set values sense_ratio [dict get $spec output_stage sense_ratio]
    dict set values sense_drop [dict get $spec sense_drop]
    dict for {name device} $devices { dict set values i_$name [dict get $device id] }

    # The trim legs read reference_scale, which centres the reference on the
    # target: the idle current predicted at tt with the middle code must lie
    # within 1 % of the output stage's current, or the table is sized again
    # with the reference scaled by the ratio
    set first $devices
    set tt {}
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} { set tt $corner }
    }
    # The finger counts of the legs are whole, so the idle current can jump
    # over the target as the scale moves; after the last pass the pass
    # nearest the target is taken if it lies within 2 %.
    dict set values reference_scale 1.0
    set best {}
    for {set pass 1} {1} {incr pass} {
        set devices $first
        dict for {name device} [size_devices [dict get $target devices] $values $corners] {
            dict set devices $name $device
        }
        if {![dict exists $devices M600] || $tt eq ""} break
        set centre [expr {[dict get $values iq] / [idle_current $spec $devices $tt \
            [dict get $spec benches trim]]}]
        if {abs($centre - 1) <= 0.01} break
        if {$best eq "" || abs($centre - 1) < abs([lindex $best 0] - 1)} {
            set best [list $centre [dict get $values reference_scale] $devices]
        }
        if {$pass == 6} {
            lassign $best centre scale devices
            if {abs($centre - 1) > 0.02} {
                error "refused: the reference does not centre the idle current at tt, still\
                    [format %+.1f [expr {100 * (1 / $centre - 1)}]] % off at best after $pass passes"
            }
            dict set values reference_scale $scale
            puts "laz-nester size: the reference centres the idle current at tt within\
                [format %.1f [expr {100 * abs(1 / $centre - 1)}]] %, not 1 %, after $pass passes"
            break
        }
        dict set values reference_scale [expr {[dict get $values reference_scale] * $centre}]
    }
    dict set dimensions reference_scale [dict get $values reference_scale]
    set devices [drawn $devices [expr {[dict exists $spec capacitor_arrays] ? \
        [dict get $spec capacitor_arrays] : {}}]]

    # Rules with the figures reached
    set stages [dict get $spec dimensioning stages]
    set gm {}
    foreach key {gm40 gm240 gm250 gm300 gm310 gm400 gm410} {
        dict set gm $key [dict get $devices [dict get $stages $key] gm]
    }
    dict with gm {
        set gms [dict create gm40 $gm40 gm30 [expr {$gm240 + $gm250}] \
            gm20 [expr {$gm300 + $gm310}] gm10 [expr {$gm400 + $gm410}]]
    }
    set caps [dict create cm1 0 cm2 0 cm3 0]
    foreach {key name} [dict get $spec dimensioning capacitors] {
        set group [string range $key 0 2]
        dict set caps $group [expr {[dict get $caps $group] + [dict get $devices $name c]}]
    }
    set cl [expr {[dict get $spec load_c] + [dict get $caps cm3] + [dict get $spec dimensioning wiring_out]}]
    set rules [rules $gms $caps $cl]

    lassign [evaluate $spec $devices $corners] predicted low
    if {[llength $low]} {
        set worst [tcl::mathfunc::min {*}[lmap item $low { lindex $item 0 }]]
        return -code error -errorcode [list NESTER PHASE_MARGIN $worst] \
            "refused: phase margin under [dict get $spec dimensioning pm_min] degrees:\
            [join $low {; }]"
    }

    set dimensioning {}
    dict for {key value} [dict merge $dimensions $gms $caps [dict create cl $cl]] {
        dict set dimensioning $key [nester::size::fmt $value]
    }
    dict for {key value} $rules { dict set rules $key [nester::size::fmt $value] }
    set budget [mismatch_budget $spec $devices]
    set mismatch {}
    dict for {key value} $budget {
        dict set mismatch $key [nester::size::fmt $value]
    }
    set nominal {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set nominal $name iq_a [dict get $predicted $name iq_a]
    }
    lassign [reach $nominal [dict get $devices M400 id] [dict get $budget total] \
        [dict get $spec benches trim]] reached misses
    if {[llength $misses]} { error "refused: the trim reach misses: [join $misses {; }]" }
    dict set mismatch reach $reached
    return [dict create \
        cell [dict create ports [dict get $target ports] devices $devices] \
        dimensioning $dimensioning \
        rules $rules \
        predicted $predicted \
        mismatch $mismatch \
        benches [bench_settings $spec $predicted]]
}

# The settings of the benches: the spec's benches section, with the load
# and the bias of the design targets and the frequency hints of the sizing
# (the unity-gain frequency and the pole predicted at tt), so that each
# value is written once. A benches section that gives one of them is
# refused.
proc nester::amplifier::bench_settings {spec predicted} {
    set settings [dict get $spec benches]
    foreach key {load_r load_c ibias ugf pole} {
        if {[dict exists $settings $key]} {
            error "spec benches gives $key, which the benches take from the design targets and the sizing"
        }
    }
    foreach key {load_r load_c ibias} { dict set settings $key [dict get $spec $key] }
    foreach {key figure} {ugf ugf_hz pole pole_hz} {
        if {![dict exists $predicted tt $figure]} { error "no $figure predicted at tt for the benches" }
        dict set settings $key [nester::size::fmt [dict get $predicted tt $figure]]
    }
    return $settings
}

# ---------------------------------------------------------------------------
# Idle current at the corners
# ---------------------------------------------------------------------------

# The current of DEVICE at the corner with its gate at VGS and its drain at
# VDS, from the table at its tt table width. Below the table's lowest VGS the
# device is in weak inversion, and its current falls from the current there
# by the exponential whose slope is the gm/ID there.
proc nester::amplifier::current_at {device corner vgs vds} {
    set at $vgs
    for {set try 0} {$try < 3} {incr try} {
        if {![catch {nester::gmid::lookup [dict get $device model] [dict get $corner process] \
                [dict get $corner temp] [dict get $device l] $vds vgs $at} point failure]} {
            set current [expr {[dict get $point idw] * [dict get $device table_w]}]
            return [expr {$current * exp([dict get $point gmid] * min(0.0, $vgs - $at))}]
        }
        set code [dict get $failure -errorcode]
        if {[lrange $code 0 3] ne {NESTER GMID REFUSED VGS_LOW} || [lindex $code 4] <= $at} {
            return -options $failure $point
        }
        set at [lindex $code 4]
    }
    return -options $failure $point
}

proc nester::amplifier::gate_at {device corner id vds} {
    set point [nester::gmid::lookup [dict get $device model] [dict get $corner process] \
        [dict get $corner temp] [dict get $device l] $vds idw [expr {$id / [dict get $device table_w]}]]
    return [dict get $point vgs]
}

# The class-AB loop holds the smaller of the two sensed output currents at
# the reference, less the selector's offset: Iq = N (2 Iref R - dv) / (kmin
# R), where kp and kn are the sense paths' gains against their unit ratios
# and dv is the sense voltage less vref. The PMOS path's current passes the
# mirror M570 and M580 as drawn and drops across R560 and R561 in series,
# so kp takes the mirror's current ratio and the two resistors against
# R590. dv is what the selector needs to split its tail into the correction
# currents that n2a and n2b draw, whose difference is that of the stage-2
# currents less their loads. Each current is read from the tables at the
# corner's drain voltages, the output devices at VDD/2 and the sense nodes
# sense_drop below VDD.
proc nester::amplifier::idle_current {spec devices corner code} {
    set vdd [dict get $corner vdd]
    set drop [dict get $spec sense_drop]
    set ratio [dict get $spec output_stage sense_ratio]
    set iq [dict get $devices M400 id]
    set half [expr {$vdd / 2}]
    set d $devices

    # Reference current of the legs switched on
    set vgs3 [gate_at [dict get $d M3] $corner [dict get $d M3 id] [dict get $d M3 vds_table]]
    set reference 0.0
    foreach {leg bit} {M600 -1 M601 0 M602 1 M603 2} {
        if {$bit >= 0 && !(($code >> $bit) & 1)} continue
        set reference [expr {$reference + [current_at [dict get $d $leg] $corner $vgs3 [expr {$vdd - $drop}]]}]
    }

    # Sense path gains
    set vgs_p [gate_at [dict get $d M400] $corner $iq $half]
    set vgs_s [gate_at [dict get $d M570] $corner [expr {$iq / $ratio}] [dict get $d M570 vds_table]]
    set k560 [expr {$ratio * [current_at [dict get $d M560] $corner $vgs_p [expr {$vdd - $vgs_s}]] /
        [current_at [dict get $d M400] $corner $vgs_p $half]}]
    set k580 [expr {[current_at [dict get $d M580] $corner $vgs_s [expr {$vdd - $drop}]] /
        [current_at [dict get $d M570] $corner $vgs_s $vgs_s]}]
    set kp [expr {$k560 * $k580 * ([dict get $d R560 r] + [dict get $d R561 r]) / [dict get $d R590 r]}]
    set vgs_n [gate_at [dict get $d M410] $corner $iq $half]
    set kn [expr {$ratio * [current_at [dict get $d M590] $corner $vgs_n [expr {$vdd - $drop}]] /
        [current_at [dict get $d M410] $corner $vgs_n $half]}]

    # Correction currents that n2a and n2b draw
    set vgs2 [gate_at [dict get $d M240] $corner [dict get $d M240 id] [dict get $d M240 vds_table]]
    set vgs7 [gate_at [dict get $d M7] $corner [dict get $d M7 id] [dict get $d M7 vds_table]]
    set n2a [gate_at [dict get $d M300] $corner [dict get $d M300 id] [dict get $d M300 vds_table]]
    set n2b [expr {$vdd - [gate_at [dict get $d M310] $corner [dict get $d M310 id] [dict get $d M310 vds_table]]}]
    set inject_a [expr {[current_at [dict get $d M240] $corner $vgs2 $n2a] -
        [current_at [dict get $d M260] $corner $vgs7 [expr {$vdd - $n2a}]]}]
    set inject_b [expr {[current_at [dict get $d M250] $corner $vgs2 $n2b] -
        [current_at [dict get $d M270] $corner $vgs7 [expr {$vdd - $n2b}]]}]

    # n1 settles where the two correction currents fill the selector's
    # tail, so only their difference is taken from the stage-2 currents.
    set tail [dict get $d M530 id]
    set difference [expr {$inject_a * [dict get $d M503 units] / double([dict get $d M504 units]) -
        $inject_b * [dict get $d M513 units] / double([dict get $d M514 units])}]
    set selected [expr {($tail + $difference) / 2}]
    set rejected [expr {($tail - $difference) / 2}]

    # Out of the selector's range the loop rests at its end, which the
    # clamp to 2 % of the tail stands for.
    set low [expr {0.02 * $tail}]
    set selected [expr {min(max($selected, $low), $tail - $low)}]
    set rejected [expr {min(max($rejected, $low), $tail - $low)}]

    # Selector offset. The reference side's two devices share its current.
    # On the selector side the gate of the weaker sense path lies higher by
    # the difference of the two sense drops, so both devices conduct and
    # share the selected current unequally, which is solved with the idle
    # current that sets that difference.
    set vref [gate_at [dict get $d M500] $corner [expr {$rejected / 2}] [dict get $d M500 vds_table]]
    set unit [dict get $d R590 r]
    set weak [expr {min($kp, $kn)}]
    set strong [expr {max($kp, $kn)}]
    set idle [dict get $d M400 id]
    for {set pass 0} {$pass < 6} {incr pass} {
        set delta [expr {($strong - $weak) * $unit * $idle / $ratio}]
        set vsel [shared_gate [dict get $d M510] $corner $selected $delta]
        set idle [expr {$ratio * (2 * $reference * $unit - ($vsel - $vref)) / ($weak * $unit)}]
    }
    return $idle
}

# Gate voltage of the higher of two equal devices on one source node whose
# gates lie DELTA apart and whose currents add up to TOTAL
proc nester::amplifier::shared_gate {device corner total delta} {
    set vds [dict get $device vds_table]
    set low [gate_at $device $corner [expr {$total / 2}] $vds]
    set high [gate_at $device $corner $total $vds]
    if {$delta <= 0} { return $low }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set sum [expr {[current_at $device $corner $middle $vds] +
            [current_at $device $corner [expr {$middle - $delta}] $vds]}]
        if {$sum > $total} { set high $middle } else { set low $middle }
    }
    return [expr {($low + $high) / 2}]
}

# Tail current at a corner along its mirror chain: M3 sets the NMOS gate,
# M4 feeds the diode M5, and M100 copies M5 with its drain where the input
# pair's source-gate voltage leaves it, VDD/2 less that voltage.
proc nester::amplifier::tail_current {devices corner} {
    set d $devices
    set vgs3 [gate_at [dict get $d M3] $corner [dict get $d M3 id] [dict get $d M3 vds_table]]
    set i4 [current_at [dict get $d M4] $corner $vgs3 [dict get $d M4 vds_table]]
    set vgs5 [gate_at [dict get $d M5] $corner $i4 [dict get $d M5 vds_table]]
    set vsg [gate_at [dict get $d M110] $corner [dict get $d M110 id] [dict get $d M110 vds_table]]
    set vds [expr {max(0.05, [dict get $corner vdd] / 2 - $vsg)}]
    return [current_at [dict get $d M100] $corner $vgs5 $vds]
}

# ---------------------------------------------------------------------------
# Mismatch budget of the idle current
# ---------------------------------------------------------------------------

# Pelgrom coefficients of the kit's mismatch sections: the threshold and
# the mobility factor of one device have sigmas of these over sqrt(W L) in
# um, and an rppd its sheet resistance a relative sigma of rppd_sigma.
namespace eval nester::amplifier {
    variable pelgrom {
        sg13_lv_nmos {vt 0.0039 beta 0.005}
        sg13_lv_pmos {vt 0.0022 beta 0.0033}
    }
    variable rppd_sigma 0.015
}

# Relative sigma of the current ratio of two devices at one VGS
proc nester::amplifier::pair_sigma {first second} {
    variable pelgrom
    set model [dict get $first model]
    set avt [dict get $pelgrom $model vt]
    set abeta [dict get $pelgrom $model beta]
    set terms 0.0
    foreach device [list $first $second] {
        set area [expr {[dict get $device units] * [dict get $device w] * [dict get $device l]}]
        set terms [expr {$terms + ([dict get $device gmid] * $avt) ** 2 / $area + $abeta ** 2 / $area}]
    }
    return [expr {sqrt($terms)}]
}

# Each term is a relative sigma of Iq. The sense paths compare the output
# devices with their copies, the selector's two sides set an offset that
# counts against the sense drop, and the reference legs copy M3. The
# stage-2 pair's current difference has to be split off the selector's
# tail through the correction mirrors of ratio k, which also offsets it.
# The smaller of the two sensed currents is held, so of the two sense
# paths the wider one is taken. An rppd's sheet sigma falls with the root
# of its area, as the kit's mismatch model scales it.
proc nester::amplifier::mismatch_budget {spec devices} {
    variable rppd_sigma
    variable pelgrom
    set d $devices
    set drop [dict get $spec sense_drop]
    set avt [dict get $pelgrom sg13_lv_nmos vt]
    set sense_n [pair_sigma [dict get $d M590] [dict get $d M410]]
    set sense_p [expr {hypot([pair_sigma [dict get $d M560] [dict get $d M400]],
        [pair_sigma [dict get $d M580] [dict get $d M570]])}]

    # selector: two devices a side, so one device's threshold sigma between the sides
    set unit [dict get $d M510]
    set offset [expr {$avt / sqrt([area $unit])}]
    set selector [expr {$offset / $drop}]

    set pair [expr {$avt * sqrt(1.0 / [area [dict get $d M240]] + 1.0 / [area [dict get $d M250]])}]
    set ratio [expr {[dict get $d M504 units] / double([dict get $d M503 units])}]
    set stage2 [expr {[dict get $d M240 gm] * $pair / (2 * $ratio * [dict get $unit gm] * $drop)}]

    set reference 0.0
    foreach leg {M600 M601 M602} {
        set reference [expr {hypot($reference, [pair_sigma [dict get $d $leg] [dict get $d M3]] / 3)}]
    }
    set resistor [expr {$rppd_sigma / sqrt([dict get $d R590 w] * [dict get $d R590 l])}]
    set resistors [expr {$resistor * sqrt(1 + 0.5)}]
    set terms [dict create \
        sense_nmos $sense_n sense_pmos $sense_p selector $selector stage2 $stage2 \
        reference $reference resistors $resistors]
    set total [expr {sqrt(max($sense_n, $sense_p) ** 2 + $selector ** 2 + $stage2 ** 2 +
        $reference ** 2 + $resistors ** 2)}]
    dict set terms total $total
    return $terms
}

proc nester::amplifier::area {device} {
    return [expr {[dict get $device units] * [dict get $device w] * [dict get $device l]}]
}

# ---------------------------------------------------------------------------
# Trim reach
# ---------------------------------------------------------------------------

# The codes scale the reference from 5 to 12 units, so from the bench code
# the reach runs from (5 + 0) / (5 + code) to (5 + 7) / (5 + code) of its
# idle current. Every corner's predicted idle current, moved by 3.5 sigma of
# the budget either way, must stay within it.
proc nester::amplifier::reach {predicted target sigma code} {
    set low [expr {5.0 / (5 + $code)}]
    set high [expr {12.0 / (5 + $code)}]
    set misses {}
    set rows {}
    dict for {corner figures} $predicted {
        set iq [dict get $figures iq_a]
        set up [expr {$high * $iq * (1 - 3.5 * $sigma) / $target}]
        set down [expr {$low * $iq * (1 + 3.5 * $sigma) / $target}]
        dict set rows $corner [dict create highest [nester::size::fmt $up] lowest [nester::size::fmt $down]]
        if {$up < 1} {
            lappend misses "$corner cannot reach the target from [format %.1f [expr {1e6 * $iq}]] uA\
                [format %.1f [expr {350 * $sigma}]] % low"
        }
        if {$down > 1} {
            lappend misses "$corner cannot come down to the target from [format %.1f [expr {1e6 * $iq}]] uA\
                [format %.1f [expr {350 * $sigma}]] % high"
        }
    }
    return [list $rows $misses]
}
