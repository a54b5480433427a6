# ---------------------------------------------------------------------------
# nester.tcl    package loader and subcommand dispatch
# ---------------------------------------------------------------------------

namespace eval nester {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
}

foreach part {util spice gmid network size amplifier xschem benches classab simulate trim mc predict report miller layout sweep netlist views} {
    set path [file join $nester::libdir $part.tcl]
    if {[file exists $path]} { source $path }
}

# ---------------------------------------------------------------------------
# Dispatch
# ---------------------------------------------------------------------------

proc nester::usage {} {
    return "usage: laz-nester tables|size|schematic|simulate|margins|predict|classab|trim|mc|report|factor|layout|lef|sweep|flatten|model|views ARGS"
}

proc nester::main {argv} {
    set argv [lassign $argv command]
    set commands {tables size schematic simulate margins predict classab trim mc report factor layout lef sweep flatten model views}
    if {$command ni $commands} {
        puts stderr [usage]
        return 2
    }
    if {[info commands ::nester::cmd_$command] eq ""} {
        puts stderr "laz-nester: $command is not built yet"
        return 2
    }
    if {[catch {cmd_$command {*}$argv} message options]} {
        puts stderr "laz-nester $command: $message"
        return 1
    }
    return 0
}

package provide nester 0.1
