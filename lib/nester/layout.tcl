# ---------------------------------------------------------------------------
# layout.tcl    layout step, drives Magic on the sizing dict
# ---------------------------------------------------------------------------

namespace eval nester::layout {
    variable libdir $::nester::libdir
    variable magic_dir [file join $::nester::libdir magic]
    variable magic_parts {primitives group mim resistor cell top}
}

# The Magic-side checks are plain Tcl and are shared with tclsh
apply {{} {
    foreach part $nester::layout::magic_parts {
        source [file join $nester::layout::magic_dir $part.tcl]
    }
}}

proc nester::layout::usage {} {
    return "usage: laz-nester layout DESIGN ?-size FILE? ?-cells LIST?"
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc nester::cmd_layout {args} {
    set root $::nester::root
    if {[llength $args] < 1 || [string index [lindex $args 0] 0] eq "-"} {
        error [layout::usage]
    }
    set args [lassign $args design]
    set size [file join $root build size $design.tcl]
    set cells {}
    set chosen 0
    while {[llength $args]} {
        set args [lassign $args option]
        if {$option ni {-size -cells} || ![llength $args]} {
            error "bad option '$option'; [layout::usage]"
        }
        set args [lassign $args value]
        if {$option eq "-size"} {
            set size $value
        } else {
            set cells $value
            set chosen 1
        }
    }

    # Everything is checked before anything is written
    if {![file isfile $size]} {
        error "sizing file $size is missing; run laz-nester size $design first"
    }
    set sizing [util::read_dict $size]
    foreach key {design cells} {
        if {![dict exists $sizing $key]} {
            error "sizing file $size has no $key"
        }
    }
    if {[dict get $sizing design] ne $design} {
        error "sizing file $size is for [dict get $sizing design], not $design"
    }
    set entries [dict get $sizing cells]
    if {[catch {dict size $entries}]} {
        error "sizing file $size: cells is not a dict"
    }
    if {!$chosen} {
        set cells [layout::default_cells $design $sizing]
    }
    set build {}
    set placed {}
    foreach cell $cells {
        if {$cell eq $design} {
            if {![dict exists $sizing floorplan]} {
                puts "layout: $cell skipped, the sizing has no floorplan for it"
                continue
            }
            set placed [magic::floorplan_cells [dict get $sizing floorplan]]
            foreach part $placed {
                if {![dict exists $entries $part]} { error "the floorplan places $part, which $size does not have" }
                magic::check_cell $part [dict get $entries $part]
            }
            lappend build $cell
            continue
        }
        if {![dict exists $entries $cell]} {
            error "cell $cell is missing in $size"
        }
        magic::check_cell $cell [dict get $entries $cell]
        lappend build $cell
    }
    if {![llength $build]} {
        error "no cell to build"
    }
    set rcfile [layout::magicrc]

    # The top cell holds the rppd row of its resistor cell
    set blocked {}
    foreach cell $build {
        set parts [expr {$cell eq $design ? $placed : [list $cell]}]
        foreach part $parts {
            if {[dict exists $entries $part rows]} {
                lappend blocked $cell
                break
            }
        }
    }
    if {[llength $blocked]} { set python [layout::python] }

    # Run folder and Magic
    set rundir [file join $root build layout $design]
    set gdsdir [file join $root build gds]
    file delete -force $rundir
    file mkdir $rundir
    foreach cell $build {
        file delete [file join $gdsdir $cell.gds] [file join $gdsdir $cell.groups]
    }
    set script [file join $rundir $design.tcl]
    util::write_file $script [layout::script $sizing $build $rundir]
    set started [clock milliseconds]
    set log [layout::run_magic $rcfile $script $rundir]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # rppd rows get their EXTBlock, which Magic does not write
    foreach cell $blocked {
        set path [file join $rundir $cell.gds]
        if {![file isfile $path]} { error "Magic wrote no $cell.gds (log: [file join $rundir magic.log])" }
        if {[catch {exec $python [file join $layout::libdir extblock.py] $path $path 2>@1} message]} {
            error "EXTBlock of $cell failed: $message"
        }
        puts "layout: $message"
    }

    # Outputs
    file mkdir $gdsdir
    set sizes [dict create]
    foreach cell $build {
        if {$cell eq $design} {
            set expected {}
            foreach part $placed {
                foreach group [layout::ringed $part [dict get $entries $part]] { lappend expected $part.$group }
            }
        } else {
            set expected [layout::ringed $cell [dict get $entries $cell]]
        }
        set suffixes [expr {[llength $expected] ? {gds groups} : {gds}}]
        foreach suffix $suffixes {
            set path [file join $rundir $cell.$suffix]
            if {![file isfile $path] || [file size $path] == 0} {
                error "Magic wrote no $cell.$suffix (log: [file join $rundir magic.log])"
            }
        }
        if {[llength $expected]} {
            set groups [layout::read_groups [file join $rundir $cell.groups]]
            if {[lsort [dict keys $groups]] ne [lsort $expected]} {
                error "$cell.groups lists [dict keys $groups], the sizing has $expected"
            }
        } elseif {[file exists [file join $rundir $cell.groups]]} {
            error "Magic wrote $cell.groups, but the sizing gives $cell no ring"
        }
        if {![regexp -line "^nester: $cell box (\\S+) (\\S+) (\\S+) (\\S+)\$" $log \
                -> x1 y1 x2 y2]} {
            error "Magic log gives no box for $cell"
        }
        dict set sizes $cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    foreach cell $build {
        foreach suffix {gds groups} {
            set path [file join $rundir $cell.$suffix]
            if {[file exists $path]} { file copy -force $path [file join $gdsdir $cell.$suffix] }
        }
        puts [format "layout: %-20s %7.2f x %6.2f um  build/gds/%s.gds" $cell \
            {*}[dict get $sizes $cell] $cell]
    }
    puts [format "layout: Magic took %.1f s" $seconds]
    if {[dict exists $sizing area_budget]} {
        set drawn [layout::default_cells $design $sizing]
        set overlap 0
        if {$design in $build && ![regexp -line "^nester: $design overlap (\\S+)\$" $log -> overlap]} {
            error "Magic log gives no overlap of the cells of $design"
        }
        foreach line [layout::rollup $design $entries $sizes [dict get $sizing area_budget] $drawn $overlap] {
            puts "layout: $line"
        }
    }
    return
}

# ---------------------------------------------------------------------------
# Area roll-up
# ---------------------------------------------------------------------------

proc nester::layout::kind {cell entry} {
    return [dict get {groups transistors arrays capacitors rows resistors} \
        [nester::magic::cell_kind $cell $entry]]
}

# Each built cell's area and the sum of each kind against its line of the
# budget. Once the top cell DESIGN is built, its area less the cells' is
# the routing, with the cells that lie under capacitors (OVERLAP) counted
# once. A sum over fewer cells than DRAWN, the cells that the design lays
# out, is partial and names the cells left out.
proc nester::layout::rollup {design entries sizes budget drawn {overlap 0}} {
    set kinds {transistors capacitors resistors routing}
    foreach kind $kinds {
        if {![dict exists $budget $kind]} { error "area budget has no $kind" }
        set value [dict get $budget $kind]
        if {![nester::util::is_number $value] || $value <= 0} {
            error "area budget of $kind is '$value', not an area"
        }
    }
    set lines [list [format "%-20s %-12s %16s %12s" cell kind "size (um)" "area (um2)"]]
    set sums [dict create transistors 0.0 capacitors 0.0 resistors 0.0]
    set top {}
    dict for {cell size} $sizes {
        lassign $size width height
        set area [expr {$width * $height}]
        if {$cell eq $design} {
            set top $area
            continue
        }
        set kind [kind $cell [dict get $entries $cell]]
        dict set sums $kind [expr {[dict get $sums $kind] + $area}]
        lappend lines [format "%-20s %-12s %7.2f x %6.2f %12.0f" $cell $kind $width $height $area]
    }
    set total 0.0
    set planned 0.0
    foreach kind $kinds {
        set planned [expr {$planned + [dict get $budget $kind]}]
        if {$kind eq "routing"} continue
        set sum [dict get $sums $kind]
        set total [expr {$total + $sum}]
        lappend lines [format "%-33s %16s %12.0f of %6.0f (%3.0f %%)" "sum of $kind" "" $sum \
            [dict get $budget $kind] [expr {100 * $sum / [dict get $budget $kind]}]]
    }
    set left {}
    foreach cell $drawn {
        if {![dict exists $sizes $cell]} { lappend left $cell }
    }
    set partial [expr {[llength $left] ? ", partial: [join $left {, }] left out" : ""}]
    if {$top eq ""} {
        lappend lines [format "%-33s %16s %12s of %6.0f" "sum of routing" "" "not drawn" \
            [dict get $budget routing]]
        lappend lines [format "%-33s %16s %12.0f of %6.0f (%3.0f %%), routing not drawn%s" "sum of the cells" "" \
            $total $planned [expr {100 * $total / $planned}] $partial]
        return $lines
    }
    set routing [expr {$top - $total + $overlap}]
    lappend lines [format "%-33s %16s %12.0f" "cells under capacitors" "" [expr {-$overlap}]]
    lappend lines [format "%-33s %16s %12.0f of %6.0f (%3.0f %%)" "routing, rings and spacing" "" $routing \
        [dict get $budget routing] [expr {100 * $routing / [dict get $budget routing]}]]
    lassign [dict get $sizes $design] width height
    lappend lines [format "%-20s %-12s %7.2f x %6.2f %12.0f of %6.0f (%3.0f %%)%s" $design top $width $height \
        $top $planned [expr {100 * $top / $planned}] $partial]
    return $lines
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# The groups and resistor rows of a cell that have a guard ring
proc nester::layout::ringed {cell entry} {
    set kind [nester::magic::cell_kind $cell $entry]
    if {$kind eq "arrays"} { return {} }
    return [dict keys [dict get $entry $kind]]
}

# The sizer names the cells that have a layout. A sizing without that list
# gets every cell but the design itself.
proc nester::layout::default_cells {design sizing} {
    if {[dict exists $sizing drawn_cells]} {
        return [dict get $sizing drawn_cells]
    }
    return [lsearch -all -inline -not -exact [dict keys [dict get $sizing cells]] $design]
}

# The Python with the klayout module, which adds EXTBlock to rppd rows
proc nester::layout::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, and rppd rows need its klayout module"
    }
    set python $::env(PYTHON_EXE)
    if {[catch {exec $python -c {import klayout.db} 2>@1} message]} {
        error "$python has no klayout module: $message"
    }
    return $python
}

proc nester::layout::magicrc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "kit magicrc $rcfile is missing"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    return $rcfile
}

proc nester::layout::script {sizing cells rundir} {
    variable magic_dir
    variable magic_parts
    set lines [list \
        "# Written by laz-nester layout; rerun the command rather than editing." \
        "foreach part [list $magic_parts] \{" \
        "    source \[file join [list $magic_dir] \$part.tcl\]" \
        "\}" \
        "set sizing [list $sizing]" \
        "if \{\[catch \{nester::magic::build \$sizing [list $cells] [list $rundir]\} message\]\} \{" \
        "    puts stderr \"nester: \$message\"" \
        "    puts stderr \$::errorInfo" \
        "    exit 1" \
        "\}" \
        "puts \"nester: done\"" \
        "quit -noprompt" \
    ]
    return [join $lines \n]\n
}

# Magic exits 0 after most script errors, so the script ends with its own
# marker and everything else counts as a failure
proc nester::layout::run_magic {rcfile script rundir} {
    set logfile [file join $rundir magic.log]
    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $rundir
    try {
        set status [catch {
            exec magic -dnull -noconsole -rcfile $rcfile $script \
                < /dev/null > $logfile 2>@1
        } message]
    } finally {
        cd $here
        unset ::env(PDK)
        array set ::env $saved
    }
    set log [nester::util::read_file $logfile]
    set tail [join [lrange [split [string trimright $log] \n] end-5 end] \n]
    if {$status} {
        error "Magic failed ($message); log $logfile ends:\n$tail"
    }
    if {![regexp -line {^nester: done$} $log]} {
        error "Magic stopped before the end; log $logfile ends:\n$tail"
    }
    return $log
}

# NAME RING XMIN YMIN XMAX YMAX lines, as a dict of {ring box}
proc nester::layout::read_groups {path} {
    set groups [dict create]
    foreach line [split [nester::util::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6 || [lindex $line 1] ni {ntap ptap}} {
            error "$path: cannot read '$line'"
        }
        lassign $line name ring x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![nester::util::is_number $value]} {
                error "$path: cannot read '$line'"
            }
        }
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "$path: empty box in '$line'"
        }
        dict set groups $name [list $ring [list $x1 $y1 $x2 $y2]]
    }
    if {![dict size $groups]} {
        error "$path lists no group"
    }
    return $groups
}

# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------
# The abstract of the top cell, written by Magic from its GDS: each port of
# the cell made a pin from its label, in the order of the cell's ports,
# and the rest of the metal written as obstruction (lef write -hide). The
# labels of the inner nets that benches probe are not made pins.

proc nester::layout::lef_script {design gds ports out} {
    set lines [list \
        "# Written by laz-nester lef; rerun the command rather than editing." \
        "gds read [list $gds]" \
        "load [list $design]" \
        "select top cell" \
        "set index 0" \
        "foreach name [list $ports] \{" \
        "    incr index" \
        "    select clear" \
        "    if \{\[catch \{findlabel \$name\} message\]\} \{ puts stderr \"nester: no label \$name: \$message\"; exit 1 \}" \
        "    if \{\[catch \{port make \$index\} message\]\} \{ puts stderr \"nester: no port \$name: \$message\"; exit 1 \}" \
        "\}" \
        "lef write [list $out] -hide" \
        "puts \"nester: done\"" \
        "quit -noprompt"]
    return [join $lines \n]\n
}

# The pins of a LEF text, in order
proc nester::layout::lef_pins {text} {
    return [lmap {match name} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $text] { set name }]
}

proc nester::cmd_lef {args} {
    set design [lindex $args 0]
    if {$design eq "" || [llength $args] != 1} { error "usage: laz-nester lef DESIGN" }
    set root $::nester::root
    set sizing [util::read_dict [file join $root build size $design.tcl]]
    if {![dict exists $sizing cells $design ports]} { error "build/size/$design.tcl has no ports of $design" }
    set ports [dict get $sizing cells $design ports]
    set gds [file join $root build gds $design.gds]
    if {![file isfile $gds]} { error "$gds is missing (run make layout)" }
    set rundir [file join $root build lef run]
    set out [file join $root build lef $design.lef]
    file delete -force $rundir $out
    file mkdir $rundir
    set script [file join $rundir lef.tcl]
    util::write_file $script [layout::lef_script $design $gds $ports $out]
    layout::run_magic [layout::magicrc] $script $rundir
    if {![file isfile $out]} { error "Magic wrote no $out (log: [file join $rundir magic.log])" }
    set pins [layout::lef_pins [util::read_file $out]]
    if {$pins ne $ports} { error "$out has the pins {$pins}, not the ports {$ports}" }
    puts "laz-nester lef: $out with the pins $pins"
    return
}
