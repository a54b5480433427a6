# ---------------------------------------------------------------------------
# netlist.tcl    flat view of a hierarchical netlist, held against the sizing
# ---------------------------------------------------------------------------
# The top schematic instantiates the layout cells, so its netlist is
# hierarchical. The tool's own benches open and probe the amplifier's
# devices by name, so `make netlist` also writes the flat netlist: every
# subcircuit instance expanded, the device names and the inner net names
# kept (they are the amplifier's own), and the dummies, whose terminals are
# all on one net, left out. The flat devices are then held against the
# sizing's device table, device by device, so the hierarchy draws the same
# circuit as the table.

namespace eval nester::netlist {
    # SPICE lines of the kit's devices: the terminals that come before the
    # model, in the order of the sizing's nets
    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        rppd         {p m body}
        cap_cmim     {c0 c1}
    }
}

# Lines with continuation lines joined, comments and blank lines left out
proc nester::netlist::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "netlist begins with a continuation line" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Every subcircuit of TEXT as {NAME {ports PORTS lines LINES}}
proc nester::netlist::subcircuits {text} {
    set cells {}
    set name ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} { error "subcircuit [lindex $words 1] begins inside $name" }
            set name [lindex $words 1]
            if {[dict exists $cells $name]} { error "subcircuit $name is defined twice" }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {![string match *=* $word]} { lappend ports $word }
            }
            dict set cells $name [dict create ports $ports lines {}]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} { error ".ends outside a subcircuit" }
            set name ""
        } elseif {$name ne "" && [string index $keyword 0] ne "."} {
            dict with cells $name { lappend lines $words }
        }
    }
    if {$name ne ""} { error "subcircuit $name has no .ends" }
    return $cells
}

# One instance line as {NAME NETS MODEL PARAMETERS}: the model is the last
# word without '=', the nets lie between it and the name
proc nester::netlist::instance {words} {
    set last -1
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {![string match *=* [lindex $words $index]]} { set last $index }
    }
    if {$last < 2} { error "instance line '[join $words]' has no nets and model" }
    set parameters {}
    foreach word [lrange $words $last+1 end] {
        lassign [split $word =] key value
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 $last-1] [lindex $words $last] $parameters]
}

# The devices of CELL with every subcircuit instance expanded, as a list of
# {NAME NETS MODEL PARAMETERS}. MAP takes the cell's ports to the nets of
# the cell above; inner nets keep their names.
proc nester::netlist::expand {cells cell map depth} {
    if {$depth > 20} { error "subcircuit $cell nests deeper than 20 levels" }
    set devices {}
    foreach words [dict get $cells $cell lines] {
        lassign [instance $words] name nets model parameters
        set nets [lmap net $nets { expr {[dict exists $map $net] ? [dict get $map $net] : $net} }]
        if {[string match -nocase x* $name] && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "instance $name of $model has [llength $nets] nets for [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets { dict set inner $port $net }
            lappend devices {*}[expand $cells $model $inner [expr {$depth + 1}]]
        } else {
            lappend devices [list $name $nets $model $parameters]
        }
    }
    return $devices
}

# The flat devices of CELL in TEXT and its ports, as {DEVICES DUMMIES
# PORTS}. A device whose nets are all one net is a dummy. A name that two
# devices share is an error, but among dummies.
proc nester::netlist::flatten {text cell} {
    set cells [subcircuits $text]
    if {![dict exists $cells $cell]} { error "netlist has no subcircuit $cell" }
    set devices {}
    set dummies {}
    set names {}
    foreach device [expand $cells $cell {} 0] {
        lassign $device name nets
        if {[llength [lsort -unique $nets]] == 1} {
            lappend dummies $device
            continue
        }
        if {[dict exists $names $name]} { error "device $name appears twice in the flat $cell" }
        dict set names $name 1
        lappend devices $device
    }
    return [list $devices $dummies [dict get $cells $cell ports]]
}

# The text of a flat subcircuit
proc nester::netlist::flat_text {cell ports devices source} {
    set lines [list "** $cell, flat, written by laz-nester flatten from $source without its dummies" \
        ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name nets model parameters
        set words [list $name {*}$nets $model]
        dict for {key value} $parameters { lappend words $key=$value }
        lappend lines [join $words]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# The flat text of CELL in the hierarchical netlist TEXT, read from SOURCE
proc nester::netlist::flat_of {text cell source} {
    lassign [flatten $text $cell] devices dummies ports
    return [flat_text $cell $ports $devices $source]
}

# ---------------------------------------------------------------------------
# Against the sizing
# ---------------------------------------------------------------------------

# A SPICE length in um
proc nester::netlist::um {text} {
    if {![regexp {^([0-9.eE+-]+)u$} $text -> value] || ![nester::util::is_number $value]} {
        error "'$text' is not a length in um"
    }
    return [expr {double($value)}]
}

# The devices that the sizing's table gives CELL, in the netlist's terms:
# {NAME {nets NETS model MODEL w W l L ng NG}}, a capacitor array as one
# device a unit
proc nester::netlist::table_devices {celldict} {
    variable terminals
    set out {}
    foreach {name device} [nester::xschem::cell_devices $celldict] {
        set model [dict get $device model]
        if {![dict exists $terminals $model]} { error "$name has model $model, which has no terminals" }
        set nets [lmap terminal [dict get $terminals $model] { dict get $device $terminal }]
        set entry [dict create nets $nets model $model l [dict get $device l]]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            dict set entry w [expr {[dict get $device units] * [dict get $device w]}]
            dict set entry ng [dict get $device units]
        } else {
            dict set entry w [dict get $device w]
        }
        dict set out X$name $entry
    }
    return $out
}

# The differences between the flat DEVICES and the TABLE, one line each: a
# device in one and not the other, another model, other nets, or a width
# or length more than 0.1 % apart or another finger count
proc nester::netlist::compare {devices table} {
    set differences {}
    set seen {}
    foreach device $devices {
        lassign $device name nets model parameters
        set key [string toupper $name]
        set match ""
        dict for {other entry} $table {
            if {[string toupper $other] eq $key} { set match $other }
        }
        if {$match eq ""} {
            lappend differences "$name is in the netlist, not in the table"
            continue
        }
        dict set seen $match 1
        set entry [dict get $table $match]
        if {$model ne [dict get $entry model]} {
            lappend differences "$name is a $model, not a [dict get $entry model]"
            continue
        }
        if {$nets ne [dict get $entry nets]} {
            lappend differences "$name is on $nets, not [dict get $entry nets]"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                lappend differences "$name has no $key"
                continue
            }
            set value [um [dict get $parameters $key]]
            set want [dict get $entry $key]
            if {abs($value - $want) > 1e-3 * $want} {
                lappend differences "$name has $key [dict get $parameters $key], not [format %g $want]u"
            }
        }
        if {[dict exists $entry ng] && (![dict exists $parameters ng] ||
                [dict get $parameters ng] != [dict get $entry ng])} {
            lappend differences "$name has [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : "no"}] fingers, not [dict get $entry ng]"
        }
    }
    dict for {name entry} $table {
        if {![dict exists $seen $name]} { lappend differences "$name is in the table, not in the netlist" }
    }
    return $differences
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Writes build/spice/flat/DESIGN.spice from build/spice/DESIGN.spice and
# fails on any difference from the sizing's device table
proc nester::cmd_flatten {args} {
    set design [lindex $args 0]
    if {$design eq "" || [llength $args] != 1} { error "usage: laz-nester flatten DESIGN" }
    set source build/spice/$design.spice
    set sizing [nester::util::read_dict build/size/$design.tcl]
    if {![dict exists $sizing cells $design]} { error "build/size/$design.tcl has no cell $design" }
    lassign [netlist::flatten [nester::util::read_file $source] $design] devices dummies ports
    set differences [netlist::compare $devices [netlist::table_devices [dict get $sizing cells $design]]]
    if {[llength $differences]} {
        error "the flat $source differs from the sizing: [join $differences {; }]"
    }
    nester::util::write_file build/spice/flat/$design.spice [netlist::flat_text $design $ports $devices $source]
    puts "laz-nester flatten: $design: [llength $devices] devices as the sizing gives them,\
        [llength $dummies] dummies left out, into build/spice/flat/$design.spice"
    return
}
