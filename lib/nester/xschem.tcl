# ---------------------------------------------------------------------------
# xschem.tcl    xschem schematic and symbol writer
# ---------------------------------------------------------------------------

namespace eval nester::xschem {
    variable header "xschem version=3.4.5 file_version=1.2"
    variable symbols {
        sg13_lv_nmos sg13g2_pr/sg13_lv_nmos.sym
        sg13_lv_pmos sg13g2_pr/sg13_lv_pmos.sym
        rppd         sg13g2_pr/rppd.sym
        cap_cmim     sg13g2_pr/cap_cmim.sym
    }
    # pin offsets of the kit's MOS symbols
    variable pins {
        sg13_lv_nmos {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        sg13_lv_pmos {d {20 30} g {-20 0} s {20 -30} b {20 0}}
        rppd         {p {0 -30} m {0 30}}
        cap_cmim     {c0 {0 -30} c1 {0 30}}
    }
}

# ---------------------------------------------------------------------------
# Number formatting
# ---------------------------------------------------------------------------

proc nester::xschem::um {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

proc nester::xschem::banner {cell} {
    return "* $cell    written by laz-nester schematic from the sizing, do not edit"
}

# ---------------------------------------------------------------------------
# Device list with dummies
# ---------------------------------------------------------------------------

# A capacitor array is written as one cap_cmim a unit, so that each unit
# draws its own mismatch. Dummies are written as their own devices with
# every terminal on the dummy net, one a unit. They are taken from the
# layout's rows, so each has the size of the unit beside it and every row
# has its own pair.
proc nester::xschem::cell_devices {celldict} {
    set devices [dict get $celldict devices]
    set list {}
    dict for {name device} $devices {
        set units [expr {[dict exists $device units] ? [dict get $device units] : 1}]
        if {[dict get $device model] eq "cap_cmim" && $units > 1} {
            for {set unit 1} {$unit <= $units} {incr unit} { lappend list ${name}_$unit $device }
            continue
        }
        lappend list $name $device
    }
    if {[dict exists $celldict groups]} {
        dict for {group settings} [dict get $celldict groups] {
            set net [dict get $settings dummy_net]
            set index 0
            foreach row [nester::magic::group_rows $group $settings $devices] {
                foreach entry $row {
                    lassign $entry kind neighbour
                    if {$kind ne "dummy"} continue
                    set unit [dict get $devices $neighbour]
                    set dummy [dict create model [dict get $unit model] \
                        d $net g $net s $net b $net units 1 \
                        w [dict get $unit w] l [dict get $unit l] role dummy]
                    lappend list MD[string toupper $group][incr index] $dummy
                }
            }
        }
    }
    if {[dict exists $celldict rows]} {
        dict for {row settings} [dict get $celldict rows] {
            set net [dict get $settings dummy_net]
            set index 0
            foreach entry [nester::magic::resistor_row $row $settings $devices] {
                lassign $entry kind neighbour
                if {$kind ne "dummy"} continue
                set unit [dict get $devices $neighbour]
                set dummy [dict create model rppd p $net m $net body $net \
                    w [dict get $unit w] l [dict get $unit l] bends 0 role dummy]
                lappend list RD[string toupper $row][incr index] $dummy
            }
        }
    }
    return $list
}

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

# A resistor's body is its own net, not the kit symbol's global substrate.
proc nester::xschem::attributes {name device} {
    set model [dict get $device model]
    switch -- $model {
        rppd {
            return [list name=$name w=[um [dict get $device w]] l=[um [dict get $device l]] \
                b=[dict get $device bends] m=1 model=rppd body=[dict get $device body] spiceprefix=X]
        }
        cap_cmim {
            return [list name=$name w=[um [dict get $device w]] l=[um [dict get $device l]] \
                m=1 model=cap_cmim spiceprefix=X]
        }
    }
    set units [dict get $device units]
    set width [expr {$units * [dict get $device w]}]
    return [list name=$name l=[um [dict get $device l]] w=[um $width] ng=$units m=1 \
        model=$model spiceprefix=X]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# A cell is drawn as a designer draws one: PMOS in a row above, NMOS and
# the passives in a row below, VDD as a wire along the top and VSS along
# the bottom, and between the rows a channel with one horizontal wire for
# every other net. Each pin reaches its wire by its own vertical wire, in a
# column that no other pin uses, so a wire ends only on a pin or on its own
# net. Matched devices stand side by side in the order of their layout
# group, and the dummies at the right end. The ports are pins at the left
# end of their wires, and each inner net has a label on its wire, so the
# netlist keeps the names of the nets that benches and LVS read.

namespace eval nester::xschem {
    variable pitch    140
    variable track    20
    variable margin   100
}

# The devices in drawing order: those of each layout group in the group's
# order, then the others, then the dummies
proc nester::xschem::drawing_order {celldict list} {
    set order {}
    if {[dict exists $celldict groups]} {
        dict for {group settings} [dict get $celldict groups] {
            foreach name [dict get $settings devices] {
                if {[dict exists $list $name] && $name ni $order} { lappend order $name }
            }
        }
    }
    set dummies {}
    foreach {name device} $list {
        if {$name in $order} continue
        if {[dict exists $device role] && [dict get $device role] eq "dummy"} {
            lappend dummies $name
        } else {
            lappend order $name
        }
    }
    return [concat $order $dummies]
}

# The wire path of one pin of a device at X Y leaving TOWARD up or down,
# as {POINTS COLUMN}: the points from the pin to its column, which the wire
# then follows to its net's level. The gate leaves by x - 20 and the body
# by x + 40. A drain or source on the side it leaves by goes straight by
# x + 20; on the other side it steps 10 away from the symbol and round it,
# the upper pin by x + 60 and the lower by x + 80 (a passive's by x + 40
# and x + 60), so that the wires of one device cross only where neither
# ends.
proc nester::xschem::pin_path {model terminal x y toward} {
    variable pins
    if {![dict exists $pins $model $terminal]} { error "no drawing of pin $terminal of $model" }
    if {$toward ni {up down}} { error "a pin leaves up or down, not '$toward'" }
    lassign [dict get $pins $model $terminal] dx dy
    set pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    lassign $pin px py
    switch -- $terminal {
        g { return [list [list $pin] $px] }
        b {
            set column [expr {$x + 40}]
            return [list [list $pin [list $column $py]] $column]
        }
    }
    set passive [expr {$model in {rppd cap_cmim}}]
    set upper [expr {$py < $y}]
    if {$upper == ($toward eq "up")} { return [list [list $pin] $px] }
    if {$upper} {
        set column [expr {$x + ($passive ? 40 : 60)}]
        set step [expr {$py - 10}]
    } else {
        set column [expr {$x + ($passive ? 60 : 80)}]
        set step [expr {$py + 10}]
    }
    return [list [list $pin [list $px $step] [list $column $step]] $column]
}

proc nester::xschem::wire {x1 y1 x2 y2 net} {
    return "N $x1 $y1 $x2 $y2 \{lab=$net\}"
}

proc nester::xschem::schematic_text {cell celldict} {
    variable header
    variable symbols
    variable pins
    variable pitch
    variable track
    variable margin

    set list [cell_devices $celldict]
    set ports [dict get $celldict ports]
    set top [expr {"vdd" in $ports ? "vdd" : ""}]
    set bottom [expr {"vss" in $ports ? "vss" : ""}]

    # Rows and slots
    set upper {}
    set lower {}
    foreach name [drawing_order $celldict $list] {
        if {[dict get $list $name model] eq "sg13_lv_pmos"} { lappend upper $name } else { lappend lower $name }
    }
    set slot {}
    set x 0
    foreach name [concat $upper $lower] {
        dict set slot $name $x
        incr x $pitch
    }
    set right $x

    # Channel nets, in order of first use
    set channel {}
    foreach name [concat $upper $lower] {
        set device [dict get $list $name]
        foreach {terminal offset} [dict get $pins [dict get $device model]] {
            set net [dict get $device $terminal]
            if {$net ni [list $top $bottom] && $net ni $channel} { lappend channel $net }
        }
    }
    foreach port $ports {
        if {$port ni [list $top $bottom] && $port ni $channel} { lappend channel $port }
    }
    set yp 0
    set ytop [expr {$yp - $margin}]
    set level {}
    set y [expr {$yp + $margin}]
    foreach net $channel {
        dict set level $net $y
        incr y $track
    }
    set yn [expr {$y - $track + $margin}]
    set ybottom [expr {$yn + $margin}]
    if {$top ne ""} { dict set level $top $ytop }
    if {$bottom ne ""} { dict set level $bottom $ybottom }

    set lines {}
    lappend lines "v \{$header" [banner $cell] "\}"
    lappend lines "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"
    lappend lines "T \{$cell\} -120 [expr {$ytop - 60}] 0 0 0.5 0.5 \{\}"

    # Devices and the wires from their pins
    set columns {}
    foreach name [concat $upper $lower] {
        set device [dict get $list $name]
        set model [dict get $device model]
        set x [dict get $slot $name]
        set row [expr {$name in $upper ? "upper" : "lower"}]
        set y [expr {$row eq "upper" ? $yp : $yn}]
        lappend lines "C \{[dict get $symbols $model]\} $x $y 0 0 \{[join [attributes $name $device]]\}"
        foreach {terminal offset} [dict get $pins $model] {
            set net [dict get $device $terminal]
            if {$row eq "upper"} {
                set toward [expr {$net eq $top ? "up" : "down"}]
            } else {
                set toward [expr {$net eq $bottom ? "down" : "up"}]
            }
            lassign [pin_path $model $terminal $x $y $toward] points column
            lappend points [list $column [dict get $level $net]]
            for {set index 1} {$index < [llength $points]} {incr index} {
                lassign [lindex $points $index-1] x1 y1
                lassign [lindex $points $index] x2 y2
                if {$x1 == $x2 && $y1 == $y2} continue
                lappend lines [wire $x1 $y1 $x2 $y2 $net]
            }
            dict lappend columns $net $column
        }
    }

    # One wire along each net's level, from its pin at the left to its
    # last column, and the ports' pins
    set left -120
    set named 0
    foreach net [concat $top $channel $bottom] {
        if {$net eq ""} continue
        set xs [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
        set start [expr {$net in $ports ? $left : [tcl::mathfunc::min {*}$xs]}]
        set end [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] : $left + 40}]
        set y [dict get $level $net]
        if {$end > $start} { lappend lines [wire $start $y $end $y $net] }
        if {$net in $ports} {
            set index [expr {[lsearch -exact $ports $net] + 1}]
            lappend lines "C \{iopin.sym\} $left $y 0 1 \{name=p$index lab=$net\}"
        } else {
            incr named
            lappend lines "C \{lab_wire.sym\} $start $y 0 0 \{name=l$named lab=$net\}"
        }
    }
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Symbol
# ---------------------------------------------------------------------------

# A symbol with every port on the left edge, or with each port on the edge
# that EDGES gives it (top or bottom), as the top schematic places it. The
# pins keep the order of the cell's ports, which is the order of the
# subcircuit's.
proc nester::xschem::symbol_text {cell celldict {edges {}}} {
    variable header

    set ports [dict get $celldict ports]
    set lines {}
    lappend lines "v \{$header" [banner $cell] "\}"
    lappend lines "G \{\}"
    lappend lines "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}"
    lappend lines "V \{\}" "S \{\}" "E \{\}"
    if {![dict size $edges]} {
        set height [expr {20 * [llength $ports] + 20}]
        lappend lines "L 4 -40 0 40 0 \{\}" "L 4 -40 $height 40 $height \{\}"
        lappend lines "L 4 -40 0 -40 $height \{\}" "L 4 40 0 40 $height \{\}"
        set y 20
        foreach port $ports {
            lappend lines "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] \{name=$port dir=inout\}"
            lappend lines "L 4 -60 $y -40 $y \{\}"
            lappend lines "T \{$port\} -35 [expr {$y - 5}] 0 0 0.2 0.2 \{\}"
            incr y 20
        }
        lappend lines "T \{@symname\} -40 -15 0 0 0.2 0.2 \{\}"
        lappend lines "T \{@name\} -40 [expr {$height + 5}] 0 0 0.2 0.2 \{\}"
        return [join $lines \n]\n
    }
    lassign [symbol_pins $ports $edges] places width
    set height 80
    lappend lines "L 4 0 0 $width 0 \{\}" "L 4 0 $height $width $height \{\}"
    lappend lines "L 4 0 0 0 $height \{\}" "L 4 $width 0 $width $height \{\}"
    foreach port $ports {
        lassign [dict get $places $port] x y
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] \{name=$port dir=inout\}"
        if {$y < 0} {
            lappend lines "L 4 $x $y $x 0 \{\}" "T \{$port\} [expr {$x + 4}] 4 1 0 0.15 0.15 \{\}"
        } else {
            lappend lines "L 4 $x $height $x $y \{\}" "T \{$port\} [expr {$x + 4}] [expr {$height - 4}] 3 0 0.15 0.15 \{\}"
        }
    }
    lappend lines "T \{@symname\} 4 [expr {$height + 24}] 0 0 0.2 0.2 \{\}"
    lappend lines "T \{@name\} 4 -40 0 0 0.2 0.2 \{\}"
    return [join $lines \n]\n
}

# The pin points of a symbol whose ports stand on its top and bottom
# edges, 20 apart, and its width, as {{PORT {X Y}} WIDTH}
proc nester::xschem::symbol_pins {ports edges} {
    set places {}
    set count [dict create top 0 bottom 0]
    foreach port $ports {
        if {![dict exists $edges $port]} { error "port $port has no edge" }
        set edge [dict get $edges $port]
        if {$edge ni {top bottom}} { error "port $port: edge '$edge' is not top or bottom" }
        dict incr count $edge
        set x [expr {20 * [dict get $count $edge]}]
        dict set places $port [list $x [expr {$edge eq "top" ? -20 : 100}]]
    }
    set width [expr {20 * (max([dict get $count top], [dict get $count bottom]) + 1)}]
    return [list $places $width]
}

# ---------------------------------------------------------------------------
# Top schematic
# ---------------------------------------------------------------------------
# The whole amplifier is drawn from the symbols of the cells that the
# layout places: the signal path in one row from the input pair on the left
# to the output stage on the right, with each compensation array between
# the stages whose nodes it joins, and the control (bias, trim, sense
# resistors, selector, class-AB mirrors) in a row below. The nets that join
# them run as wires in the channel between the rows; the supplies and the
# bias lines, which reach nearly every cell, stand as labels. The inputs
# enter at the left and the output leaves at the right.

# The edges of every cell's ports in the top schematic: in the signal row
# the wired ports on the bottom edge, facing the channel, in the control
# row on the top edge; labelled ports on the other edge
proc nester::xschem::top_edges {plan cells} {
    set edges {}
    foreach {row toward away} {signal bottom top control top bottom} {
        foreach cell [dict get $plan $row] {
            if {![dict exists $cells $cell ports]} { error "the schematic plan names $cell, which is not a cell" }
            dict set edges $cell {}
            foreach port [dict get $cells $cell ports] {
                set net [top_net $plan $cell $port]
                dict set edges $cell $port [expr {$net in [dict get $plan labels] ? $away : $toward}]
            }
        }
    }
    return $edges
}

# The net of the top cell on PORT of CELL, through the renames of the plan
proc nester::xschem::top_net {plan cell port} {
    if {[dict exists $plan nets $cell $port]} { return [dict get $plan nets $cell $port] }
    return $port
}

proc nester::xschem::top_text {cell celldict cells plan} {
    variable header
    variable track
    set edges [top_edges $plan $cells]
    foreach {name other} $cells {
        if {$name eq $cell || ![dict exists $other devices]} continue
        if {$name ni [concat [dict get $plan signal] [dict get $plan control]]} {
            error "the schematic plan places no $name"
        }
    }
    set labels [dict get $plan labels]
    set ports [dict get $celldict ports]

    # Places: the signal row on even columns, the control row 10 along, so
    # that no pin of one row stands above a pin of the other
    set places {}
    set widths {}
    foreach {row y offset} {signal 0 0 control 0 10} {
        set x $offset
        foreach name [dict get $plan $row] {
            lassign [symbol_pins [dict get $cells $name ports] [dict get $edges $name]] pins width
            dict set places $name [list $x $row]
            dict set widths $name $width
            incr x [expr {$width + 80}]
        }
    }

    # Wired nets and their pins
    set wired {}
    foreach name [concat [dict get $plan signal] [dict get $plan control]] {
        lassign [symbol_pins [dict get $cells $name ports] [dict get $edges $name]] pins width
        lassign [dict get $places $name] x0 row
        foreach port [dict get $cells $name ports] {
            set net [top_net $plan $name $port]
            lassign [dict get $pins $port] px py
            dict lappend wired $net [list $name $port [expr {$x0 + $px}] $py $row]
        }
    }
    set channel {}
    dict for {net pins} $wired {
        if {$net ni $labels} { lappend channel $net }
    }
    foreach port $ports {
        if {$port ni $labels && ![dict exists $wired $port]} { error "port $port of $cell reaches no cell" }
    }

    # Rows: the signal row's bottom pins at y = 100, the channel below it,
    # the control row's top pins below the channel
    set ysignal 0
    set first [expr {$ysignal + 100 + 40}]
    set level {}
    set y $first
    foreach net $channel {
        dict set level $net $y
        incr y $track
    }
    set ycontrol [expr {$y - $track + 40 + 20}]

    set lines {}
    lappend lines "v \{$header" [banner $cell] "\}"
    lappend lines "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"
    lappend lines "T \{$cell\} -160 -140 0 0 0.6 0.6 \{\}"
    foreach name [concat [dict get $plan signal] [dict get $plan control]] {
        lassign [dict get $places $name] x0 row
        set y0 [expr {$row eq "signal" ? $ysignal : $ycontrol}]
        set instance x[regsub {^hnmc_} $name {}]
        lappend lines "C \{$name.sym\} $x0 $y0 0 0 \{name=$instance\}"
    }

    # Each pin: a label, or a wire to its net's level
    set ends {}
    set index 0
    set right 0
    dict for {net pins} $wired {
        set xs {}
        foreach pin $pins {
            lassign $pin name port x py row
            set y [expr {$py + ($row eq "signal" ? $ysignal : $ycontrol)}]
            set right [expr {max($right, $x)}]
            if {$net in $labels} {
                set rotation [expr {$py < 0 ? 3 : 1}]
                lappend lines "C \{lab_pin.sym\} $x $y $rotation 0 \{name=l[incr index] lab=$net\}"
                continue
            }
            lappend lines [wire $x $y $x [dict get $level $net] $net]
            lappend xs $x
        }
        if {$net ni $labels} {
            set start [tcl::mathfunc::min {*}$xs]
            set end [tcl::mathfunc::max {*}$xs]
            dict set ends $net [list $start $end]
        }
    }

    # Levels, with the inputs entering at the left and the output leaving
    # at the right; the other ports are labelled pins at the upper left
    set left -160
    set outside [expr {$right + 80}]
    foreach net $channel {
        lassign [dict get $ends $net] start end
        set y [dict get $level $net]
        set number [expr {[lsearch -exact $ports $net] + 1}]
        if {$number && $net eq "out"} {
            set end $outside
            lappend lines "C \{iopin.sym\} $outside $y 0 0 \{name=p$number lab=$net\}"
        } elseif {$number} {
            set start $left
            lappend lines "C \{iopin.sym\} $left $y 0 1 \{name=p$number lab=$net\}"
        } else {
            lappend lines "C \{lab_wire.sym\} $start $y 0 0 \{name=l[incr index] lab=$net\}"
        }
        if {$end > $start} { lappend lines [wire $start $y $end $y $net] }
    }
    set y -100
    foreach net $ports {
        if {$net ni $labels} continue
        set number [expr {[lsearch -exact $ports $net] + 1}]
        lappend lines "C \{iopin.sym\} $left $y 0 1 \{name=p$number lab=$net\}"
        incr y -20
    }
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc nester::cmd_schematic {args} {
    set design [lindex $args 0]
    if {$design eq ""} { error "usage: laz-nester schematic DESIGN ?-size FILE? ?-out DIR?" }
    set options [dict merge [dict create -size build/size/$design.tcl -out build/xschem] \
        [lrange $args 1 end]]
    set sizing [nester::util::read_dict [dict get $options -size]]
    set out [dict get $options -out]

    # With a schematic plan, the design is drawn from the symbols of its
    # layout cells, which take the edges that the plan gives their ports
    set plan {}
    if {[dict exists $sizing schematic] && [dict exists $sizing cells $design]} {
        set plan [dict get $sizing schematic]
        if {[dict exists $sizing floorplan nets]} { dict set plan nets [dict get $sizing floorplan nets] }
        set edges [xschem::top_edges $plan [dict get $sizing cells]]
    }
    set texts {}
    dict for {cell celldict} [dict get $sizing cells] {
        if {![dict exists $celldict devices]} continue
        if {[dict size $plan] && $cell eq $design} {
            dict set texts $cell.sch [xschem::top_text $cell $celldict [dict get $sizing cells] $plan]
            dict set texts $cell.sym [xschem::symbol_text $cell $celldict]
            continue
        }
        dict set texts $cell.sch [xschem::schematic_text $cell $celldict]
        set cell_edges [expr {[dict size $plan] && [dict exists $edges $cell] ? [dict get $edges $cell] : {}}]
        dict set texts $cell.sym [xschem::symbol_text $cell $celldict $cell_edges]
    }
    if {[dict size $texts] == 0} { error "no cell with devices in [dict get $options -size]" }
    if {[dict exists $sizing benches]} {
        dict for {name text} [nester::benches::texts $design [dict get $sizing benches]] {
            dict set texts $name $text
        }
    }

    # A fresh folder, so no view of an earlier sizing is left beside these
    set part $out.part
    file delete -force $part
    file mkdir $part
    dict for {name text} $texts {
        nester::util::write_file [file join $part $name] $text
    }
    file delete -force $out
    file rename $part $out
    return
}
