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

proc nester::xschem::schematic_text {cell celldict} {
    variable header
    variable symbols
    variable pins

    set lines {}
    lappend lines "v \{$header" [banner $cell] "\}"
    lappend lines "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"

    # ports on the left edge
    set y 0
    set index 0
    foreach port [dict get $celldict ports] {
        incr index
        lappend lines "C \{iopin.sym\} -200 $y 0 0 \{name=p$index lab=$port\}"
        incr y 40
    }

    # devices in a row, each pin labelled with its net
    set x 0
    set label 0
    foreach {name device} [cell_devices $celldict] {
        set model [dict get $device model]
        lappend lines "C \{[dict get $symbols $model]\} $x 0 0 0 \{[join [attributes $name $device]]\}"
        foreach {terminal offset} [dict get $pins $model] {
            lassign $offset dx dy
            incr label
            set flip [expr {$dx > 0 ? 1 : 0}]
            lappend lines "C \{lab_pin.sym\} [expr {$x + $dx}] $dy 0 $flip\
                \{name=l$label sig_type=std_logic lab=[dict get $device $terminal]\}"
        }
        incr x 160
    }
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Symbol
# ---------------------------------------------------------------------------

proc nester::xschem::symbol_text {cell celldict} {
    variable header

    set ports [dict get $celldict ports]
    set height [expr {20 * [llength $ports] + 20}]
    set lines {}
    lappend lines "v \{$header" [banner $cell] "\}"
    lappend lines "G \{\}"
    lappend lines "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}"
    lappend lines "V \{\}" "S \{\}" "E \{\}"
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

    set texts {}
    dict for {cell celldict} [dict get $sizing cells] {
        if {![dict exists $celldict devices]} continue
        dict set texts $cell.sch [xschem::schematic_text $cell $celldict]
        dict set texts $cell.sym [xschem::symbol_text $cell $celldict]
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
