# ---------------------------------------------------------------------------
# symbol.test    amplifier symbol placed in a user's schematic
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set out [file join $root build tests symbol]
file delete -force $out
set parent [file join $root tests cases parent parent_hnmc_opamp.sch]
set library [file join $root xschem]

# Pins of the symbol and the user's nets on them
set wiring {
    vdd     avdd
    vss     agnd
    inp     sense_p
    inn     sense_n
    out     amp_out
    ibias   iref
    trim0   t0
    trim1   t1
    trim2   t2
}

# ---------------------------------------------------------------------------
# Netlist and judge
# ---------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} { error "missing file $path" }
    set handle [open $path r]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc symbol_pins {path} {
    set pins {}
    foreach {line pin} [regexp -all -inline -line {^B 5 .*\{name=(\S+) } [read_text $path]] {
        lappend pins $pin
    }
    return $pins
}

# The parent is netlisted as make netlist does, with the repository's
# xschem folder on the library path. xschem exits nonzero on a missing
# symbol, so its status is returned with the netlist for the judge.
proc netlist {dir sch} {
    global library
    if {[auto_execok xschem] eq ""} { error "xschem is not on PATH" }
    set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
    if {![file isfile $rc]} { error "missing file $rc" }
    file mkdir [file join $dir home .xschem]
    set spice [file join $dir parent.spice]
    file delete $spice

    set status 0
    set settings "set top_is_subckt 0; set undo_type memory; [list append XSCHEM_LIBRARY_PATH :$library]"
    set saved [pwd]
    cd $dir
    try {
        exec env HOME=[file join $dir home] PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
            --tcl $settings -o $dir -N parent.spice $sch 2>@1
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $saved
    }

    return [list $status [read_text $spice]]
}

# The instance line of the amplifier, when the symbol was found, its pins
# took the user's nets in the symbol's order and xschem finished cleanly
proc judge {status text} {
    global library wiring
    set pins [symbol_pins [file join $library hnmc_opamp.sym]]

    set missing [regexp -all -inline -line {^\*.*IS MISSING.*$} $text]
    if {[llength $missing]} { error "symbol not found: [string trim [lindex $missing 0]]" }

    set calls [regexp -all -inline -nocase -line {^x\S*(?:[ \t]+\S+)*[ \t]+hnmc_opamp[ \t]*$} $text]
    if {[llength $calls] != 1} { error "[llength $calls] instances of hnmc_opamp, expected one" }
    set call [lindex $calls 0]
    set nodes [lrange $call 1 end-1]
    set expected [lmap pin $pins { dict get $wiring $pin }]
    if {$nodes ne $expected} { error "nodes '$nodes', expected '$expected'" }

    if {![regexp -line "^\\.subckt hnmc_opamp [join $pins { }]\[ \t\]*$" $text]} {
        error "no subcircuit hnmc_opamp with the symbol's pins"
    }
    if {![regexp -nocase -line {^\.end[ \t]*$} $text]} { error "no .end line" }
    if {$status != 0} { error "xschem exited with status $status" }
    return $call
}

# ---------------------------------------------------------------------------
# Symbol in a user's schematic
# ---------------------------------------------------------------------------

test symbol-pin-order {} -body {
    symbol_pins [file join $library hnmc_opamp.sym]
} -result {vdd vss inp inn out ibias trim0 trim1 trim2}

test symbol-parent-netlist {} -body {
    judge {*}[netlist [file join $out parent] $parent]
} -result {xamp avdd agnd sense_p sense_n amp_out iref t0 t1 t2 hnmc_opamp}

# The parent's own part of the netlist ends before the cells' subcircuits
test symbol-parent-own-elements {} -body {
    set text [lindex [netlist [file join $out parent] $parent] 1]
    set own [string range $text 0 [string first "\n**.ends" $text]]
    regexp -all -inline -nocase -line {^[rv]\S* .*$} $own
} -result {{Rload amp_out agnd 10k m=1} {Vsupply avdd agnd 1.2}}

# A scratch copy of the parent whose instance points at a folder that holds
# no symbol
test symbol-missing-fails {} -body {
    set dir [file join $out missing]
    file mkdir $dir
    set copy [file join $dir parent_hnmc_opamp.sch]
    set text [string map {{C {hnmc_opamp.sym}} {C {nowhere/hnmc_opamp.sym}}} [read_text $parent]]
    if {![string match "*nowhere/hnmc_opamp.sym*" $text]} { error "parent has no amplifier instance" }
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    judge {*}[netlist $dir $copy]
} -returnCodes error -match glob -result {symbol not found: *xamp*hnmc_opamp*IS MISSING*}

cleanupTests
