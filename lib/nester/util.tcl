# ---------------------------------------------------------------------------
# util.tcl    small helpers shared by the nester steps
# ---------------------------------------------------------------------------

namespace eval nester::util {}

# Plain decimal numbers only. Tcl's own test also takes hex, NaN and Inf.
proc nester::util::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc nester::util::parallel_jobs {} {
    if {[info exists ::env(NESTER_JOBS)] && $::env(NESTER_JOBS) ne ""} {
        set count $::env(NESTER_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "NESTER_JOBS must be a positive integer, not '$count'"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc nester::util::read_file {path} {
    set handle [open $path r]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc nester::util::write_file {path text} {
    set handle [open $path w]
    try {
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
}
