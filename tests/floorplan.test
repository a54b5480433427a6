# ---------------------------------------------------------------------------
# floorplan.test    SVG floorplan of small generated layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set drawer  [file join $root lib nester floorplan.py]
set cases   [file join $root build tests floorplan]

# Layouts in um. The right child sits higher than the left one, so a
# missing y flip or a swap of the two shows in the rectangles.
set generator {
import os
import sys

import klayout.db as db

METAL1      = (8, 0)
METAL1_TEXT = (8, 25)


def um(value):
    return round(value * 1000)


def child(layout, name, width, height):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, um(width), um(height)))
    return cell


def place(parent, cell, x, y):
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(x), um(y)))))


def demo(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo")
    place(top, child(layout, "demo_left", 10, 20), 0, 0)
    place(top, child(layout, "demo_right", 15, 5), 20, 25)
    where = db.Trans(db.Vector(um(17), um(27)))
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("vdd", where))
    layout.write(path)


def bare(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, um(10), um(10)))
    layout.write(path)


def two_tops(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        top = layout.create_cell(name)
        place(top, child(layout, name + "_part", 5, 5), 0, 0)
    layout.write(path)


directory = sys.argv[1]
demo(os.path.join(directory, "demo.gds"))
bare(os.path.join(directory, "bare.gds"))
two_tops(os.path.join(directory, "two_tops.gds"))
with open(os.path.join(directory, "garbled.gds"), "w") as handle:
    handle.write("this is a text file, not a GDS stream\n")
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# An unset PYTHON_EXE is an error in every test that needs it, never a skip.
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# exit status and output of one run, printed to the log
proc run {script args} {
    set status 0
    if {[catch {exec [python] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "---- [file tail $script] [join $args] (exit $status)"
    puts $output
    return [list $status $output]
}

# floorplan of a GDS in the case folder into an SVG there
proc draw {gds svg} {
    file delete -force [file join $::cases $svg] [file join $::cases $svg.part]
    return [run $::drawer [file join $::cases $gds] [file join $::cases $svg]]
}

proc read_text {path} {
    if {![file isfile $path]} { error "missing file $path" }
    set handle [open $path rb]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# every match of a pattern's groups in an SVG of the case folder
proc matches {svg pattern} {
    set groups [lindex [regexp -about -- $pattern] 0]
    set all [regexp -all -inline -- $pattern [read_text [file join $::cases $svg]]]
    set found {}
    for {set i 0} {$i < [llength $all]} {incr i [expr {$groups + 1}]} {
        set values [lrange $all [expr {$i + 1}] [expr {$i + $groups}]]
        lappend found [expr {$groups == 1 ? [lindex $values 0] : $values}]
    }
    return $found
}

# exit status, message match and files left behind of a failing run
proc refused {gds message} {
    lassign [draw $gds refused.svg] status output
    list [expr {$status != 0}] [string match $message $output] \
        [file exists [file join $::cases refused.svg]] [file exists [file join $::cases refused.svg.part]]
}

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

test floorplan-generate {the test writes its own layouts} -body {
    file mkdir $cases
    foreach name {cases.py demo.gds bare.gds two_tops.gds garbled.gds demo.svg again.svg named.svg refused.svg} {
        file delete -force [file join $cases $name]
    }
    set script [file join $cases cases.py]
    set handle [open $script w]
    puts -nonewline $handle $generator
    close $handle
    lassign [run $script $cases] status output
    list $status [file exists [file join $cases demo.gds]] [file exists [file join $cases bare.gds]] \
        [file exists [file join $cases two_tops.gds]]
} -result {0 1 1 1}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

test floorplan-runs {a top cell with two children is drawn} -body {
    lassign [draw demo.gds demo.svg] status output
    list $status [string map [list $cases/ {}] $output]
} -result {0 {floorplan: demo.svg, 2 instances, 1 pins, text layers 8/25}}

test floorplan-boxes {child boxes in um with y flipped, left below right} -body {
    lsort [matches demo.svg {<rect class="instance" x="([^"]+)" y="([^"]+)" width="([^"]+)" height="([^"]+)"}]
} -result {{0.00 -20.00 10.00 20.00} {20.00 -30.00 15.00 5.00}}

test floorplan-names {child names without the design prefix} -body {
    lsort [matches demo.svg {<text class="instance"[^>]*>([^<]*)</text>}]
} -result {left right}

test floorplan-name-spots {each name sits inside its own box} -body {
    matches demo.svg {<text class="instance" x="([^"]+)"[^>]*>([^<]*)</text>}
} -result {{5.00 left} {27.50 right}}

test floorplan-pin {the top cell's text is a pin dot with its name} -body {
    list [matches demo.svg {<circle class="pin" cx="([^"]+)" cy="([^"]+)"}] \
        [matches demo.svg {<text class="pin"[^>]*>([^<]*)</text>}]
} -result {{{17.00 -27.00}} vdd}

test floorplan-size {the outline's width and height are written} -body {
    list [matches demo.svg {<rect class="outline" x="([^"]+)" y="([^"]+)" width="([^"]+)" height="([^"]+)"}] \
        [matches demo.svg {<text class="size"[^>]*>([^<]*)</text>}]
} -result {{{0.00 -30.00 35.00 30.00}} {{35.00 um} {30.00 um}}}

test floorplan-page {the page is 1000 px wide on a white ground} -body {
    set text [read_text [file join $cases demo.svg]]
    list [regexp {<svg [^>]*width="1000"} $text] [regexp {<rect [^>]*fill="#ffffff"/>} $text]
} -result {1 1}

test floorplan-repeat {a second run gives the same bytes} -body {
    lassign [draw demo.gds again.svg] status
    list $status [string equal [read_text [file join $cases demo.svg]] [read_text [file join $cases again.svg]]]
} -result {0 1}

test floorplan-named-pin {a pin named on the command line is drawn} -body {
    file delete -force [file join $cases named.svg]
    lassign [run $drawer [file join $cases demo.gds] [file join $cases named.svg] vdd] status
    list $status [matches named.svg {<text class="pin"[^>]*>([^<]*)</text>}]
} -result {0 vdd}

test floorplan-named-pin-missing {a named pin without its text fails} -body {
    file delete -force [file join $cases refused.svg]
    lassign [run $drawer [file join $cases demo.gds] [file join $cases refused.svg] vdd out] status output
    list $status [string match "floorplan: top cell demo of *demo.gds has no text out*" $output] \
        [file exists [file join $cases refused.svg]]
} -result {1 1 0}

# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

test floorplan-missing {a missing GDS fails and writes nothing} -body {
    refused absent.gds "floorplan: *absent.gds is missing"
} -result {1 1 0 0}

test floorplan-bare {a top cell without instances fails} -body {
    refused bare.gds "floorplan: top cell bare of *bare.gds has no child instance"
} -result {1 1 0 0}

test floorplan-garbled {a text file in place of a GDS fails} -body {
    refused garbled.gds "floorplan: cannot read *garbled.gds: *"
} -result {1 1 0 0}

test floorplan-two-tops {two top cells fail} -body {
    refused two_tops.gds "floorplan: *two_tops.gds has 2 top cells, not one"
} -result {1 1 0 0}

tcltest::cleanupTests
