# ---------------------------------------------------------------------------
# util.tcl    small helpers shared by the nester steps
# ---------------------------------------------------------------------------

namespace eval nester::util {}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc nester::util::read_file {path} {
    if {![file isfile $path]} { error "missing file $path" }
    set handle [open $path r]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc nester::util::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    try {
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
}

# A Tcl dict file, with whole-line comments
# Command options as KEY VALUE pairs over DEFAULTS, and FLAGS, which take
# no value and are set to 1. An unknown key or a missing value is the
# USAGE error.
proc nester::util::options {arguments defaults usage {flags {}}} {
    set options $defaults
    foreach flag $flags { dict set options $flag 0 }
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {$key in $flags} {
            dict set options $key 1
            continue
        }
        if {![dict exists $defaults $key] || ![llength $arguments]} { error $usage }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return $options
}

proc nester::util::read_dict {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend lines $line
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} { error "$path is not a dict" }
    return $text
}

# The [[KIND]] tables of a TOML file, as a list of dicts. Only plain
# key = value lines are read, which is all the limits files hold.
proc nester::util::tables {path kind} {
    set tables {}
    set table {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $table }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set table {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read $kind line '$line'"
        }
        dict set table $key [string trim $value \"]
    }
    if {$inside} { lappend tables $table }
    return $tables
}

proc nester::util::corners {path} {
    set corners [tables $path corner]
    if {[llength $corners] == 0} { error "$path has no corner" }
    return $corners
}

# The settings that sign-off gives an own bench, as {NAME VALUE} without
# the SIGNOFF_ prefix; paths are made absolute
proc nester::util::signoff_settings {names} {
    set settings {}
    foreach name $names {
        set variable SIGNOFF_$name
        if {![info exists ::env($variable)] || $::env($variable) eq ""} { error "$variable is not set" }
        set value $::env($variable)
        if {$name in {HEADER NETLIST DIR}} { set value [file normalize $value] }
        dict set settings $name $value
    }
    return $settings
}

# ---------------------------------------------------------------------------
# Numbers and jobs
# ---------------------------------------------------------------------------

# Plain decimal numbers only. Tcl's own test also takes hex, NaN and Inf.
proc nester::util::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A fresh PATH search each call, because auto_execok keeps its first answer
proc nester::util::which {program} {
    if {![info exists ::env(PATH)]} { return "" }
    foreach dir [split $::env(PATH) :] {
        if {$dir eq ""} continue
        set path [file join $dir $program]
        if {[file isfile $path] && [file executable $path]} { return $path }
    }
    return ""
}

proc nester::util::cpu_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# NESTER_JOBS may lower the number of runs at once, never raise it above nproc
proc nester::util::parallel_jobs {} {
    set cpus [cpu_count]
    if {[info exists ::env(NESTER_JOBS)] && $::env(NESTER_JOBS) ne ""} {
        set count $::env(NESTER_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "NESTER_JOBS must be a positive integer, not '$count'"
        }
        return [expr {min($count, $cpus)}]
    }
    return $cpus
}
