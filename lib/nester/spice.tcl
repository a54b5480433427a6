# ---------------------------------------------------------------------------
# spice.tcl    ngspice runner with one folder per run
# ---------------------------------------------------------------------------

namespace eval nester::spice {
    variable poll_ms        20
    variable timeout_count  30000
    variable running        0
    variable events         0
    variable jobs

    # A log line is an error line when it holds one of these words, ignoring
    # case, and is not itself a figure line.
    variable error_words {
        error fatal failed abort {could not} cannot can't {no such} {not found}
        {not available} unknown undefined unrecognized singular {too small}
        {iteration limit}
    }
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

proc nester::spice::folder {name} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
        error "bad run name '$name'"
    }
    return [file join $nester::root build runs $name]
}

proc nester::spice::kit_spiceinit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} { error "kit file $path is missing" }
    return [nester::util::read_file $path]
}

# The seed goes into the netlist, because a control-block setseed comes after
# the mismatch draw of the parse.
proc nester::spice::seeded {deck seed} {
    set lines [split [string trim $deck \n] \n]
    if {[string trim [lindex $lines 0]] eq ""} { error "deck has no title line" }
    if {[regexp -nocase -line {^\s*\.options?\s.*\mseed\s*=} $deck]} {
        return [join $lines \n]\n
    }
    return [join [linsert $lines 1 ".option seed=$seed"] \n]\n
}

proc nester::spice::prepare {dir deck seed} {
    file delete -force $dir
    file mkdir $dir
    nester::util::write_file [file join $dir deck.sp] [seeded $deck $seed]
    nester::util::write_file [file join $dir .spiceinit] \
        "[kit_spiceinit]\nset num_threads=1\n"
    return $dir
}

# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

proc nester::spice::error_line {line} {
    variable error_words
    set pattern "\\m([join $error_words |])"
    return [regexp -nocase $pattern $line]
}

# ngspice may reach an operating point only by gmin or source stepping, and
# warns of a singular matrix before each retry. Every analysis, from its
# 'Doing analysis' line to the next, is judged alone: it has converged when
# the last stepping it started reports completion. A failed stepping with no
# completed one after it, or a singular matrix that no completed stepping
# follows, is an error of that analysis. A transient operating point after
# failed stepping does not count.
proc nester::spice::stepping {line} {
    if {[regexp -nocase {^\s*(?:warning|note):\s*((?:dynamic gmin|true gmin|spice3 gmin|source) stepping)\s+(completed|failed)\s*$} \
            $line -> kind outcome]} {
        return [list [string tolower $kind] [string tolower $outcome]]
    }
    return {}
}

proc nester::spice::analysis_errors {number failed singular} {
    set where [expr {$number ? "analysis $number" : "before the first analysis"}]
    set errors {}
    if {$failed ne ""} { lappend errors "$where ends on a failed stepping: $failed" }
    foreach line $singular { lappend errors "$where: $line" }
    return $errors
}

# Figures are 'name = number' lines, as print and meas write them. A name seen
# twice with two values is ambiguous and is left out.
proc nester::spice::parse_log {text expect} {
    set figures {}
    set garbled {}
    set twice {}
    set errors {}
    set analysis 0
    set failed {}
    set singular {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*doing analysis at temp} $line]} {
            lappend errors {*}[analysis_errors $analysis $failed $singular]
            incr analysis
            set failed {}
            set singular {}
            continue
        }
        if {[regexp -nocase {^\s*warning: singular matrix} $line]} {
            lappend singular [string trim $line]
            continue
        }
        set step [stepping $line]
        if {[llength $step]} {
            if {[lindex $step 1] eq "completed"} {
                set failed {}
                set singular {}
            } else {
                set failed [string trim $line]
            }
            continue
        }
        if {[regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[nester::util::is_number $value]} {
                if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
                    lappend twice $name
                }
                dict set figures $name $value
                continue
            }
            lappend garbled $name $value
        }
        if {[error_line $line]} { lappend errors [string trim $line] }
    }
    lappend errors {*}[analysis_errors $analysis $failed $singular]
    foreach name [lsort -unique $twice] { dict unset figures $name }

    set problems {}
    if {[llength $errors]} {
        lappend problems "error in log: [join [lrange $errors 0 2] { | }]"
    }
    foreach name $expect {
        if {$name in $twice} {
            lappend problems "$name printed twice with different values"
        } elseif {[dict exists $garbled $name]} {
            lappend problems "$name is not a number: '[dict get $garbled $name]'"
        } elseif {![dict exists $figures $name]} {
            lappend problems "$name missing from output"
        }
    }
    if {[llength $problems]} { error [join $problems "; "] }
    return $figures
}

# ---------------------------------------------------------------------------
# Processes
# ---------------------------------------------------------------------------

proc nester::spice::options {name arguments} {
    variable timeout_count
    set options [dict create -expect {} -seed 1 -timeout_count $timeout_count -dir {} -read {}]
    if {[llength $arguments] % 2} { error "job $name: odd option list '$arguments'" }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} { error "job $name: unknown option $key" }
        if {$key eq "-dir" && $value ne "" && [file pathtype $value] ne "absolute"} {
            error "job $name: -dir needs an absolute path, not '$value'"
        }
        if {$key ni {-expect -dir -read} && (![string is integer -strict $value] || $value < 1)} {
            error "job $name: $key needs a positive integer, not '$value'"
        }
        dict set options $key $value
    }
    return $options
}

# A job runs in build/runs/NAME, or in the folder its -dir names
proc nester::spice::job_folder {name options} {
    if {[dict get $options -dir] ne ""} { return [dict get $options -dir] }
    return [folder $name]
}

proc nester::spice::start {name} {
    variable jobs
    set ngspice [nester::util::which ngspice]
    if {$ngspice eq ""} { error "ngspice not found on PATH" }

    # The child takes the folder and PDK at spawn, so both are set only around
    # the open and put back at once.
    set saved [pwd]
    set pdk [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) ihp-sg13g2
    cd [dict get $jobs($name) dir]
    try {
        set channel [open |[list $ngspice -b deck.sp -o run.log 2>@1] r]
    } finally {
        cd $saved
        if {[llength $pdk]} { set ::env(PDK) [lindex $pdk 0] } else { unset ::env(PDK) }
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list nester::spice::drain $name]
    dict set jobs($name) channel $channel
    dict set jobs($name) polls 0
}

proc nester::spice::drain {name} {
    variable jobs
    set channel [dict get $jobs($name) channel]
    dict append jobs($name) console [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        dict set jobs($name) eof 1
        reap $name
    }
}

# ngspice closes its output as soon as -o opens the log, so the end of the
# pipe is not the end of the run. The channel is closed, and the exit status
# read, only once every process of it has exited.
proc nester::spice::reap {name} {
    variable jobs
    variable running
    variable events
    set channel [dict get $jobs($name) channel]
    foreach process [pid $channel] {
        if {![exited $process]} return
    }

    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                dict set jobs($name) failure "ngspice exited with status [lindex $code 2]"
            }
            CHILDKILLED {
                dict set jobs($name) failure "ngspice killed by [lindex $code 2]"
            }
            default {
                dict set jobs($name) failure "ngspice: $message"
            }
        }
    }
    if {[dict get $jobs($name) timedout]} {
        dict set jobs($name) failure "timed out after [dict get $jobs($name) polls]\
            polls of $nester::spice::poll_ms ms"
    }
    dict set jobs($name) channel {}
    incr running -1
    incr events
}

proc nester::spice::exited {process} {
    set path /proc/$process/stat
    if {[catch {nester::util::read_file $path} text]} { return 1 }
    set state [lindex [string range $text [string last ")" $text]+1 end] 0]
    return [expr {$state in {Z X}}]
}

proc nester::spice::tick {} {
    variable jobs
    variable poll_ms
    foreach name [array names jobs] {
        if {[dict get $jobs($name) channel] eq ""} continue
        if {[dict get $jobs($name) eof]} { reap $name }
        if {[dict get $jobs($name) channel] eq "" || [dict get $jobs($name) timedout]} continue
        dict incr jobs($name) polls
        if {[dict get $jobs($name) polls] > [dict get $jobs($name) options -timeout_count]} {
            dict set jobs($name) timedout 1
            foreach process [pid [dict get $jobs($name) channel]] {
                catch {exec kill $process}
            }
        }
    }
    variable ticker [after $poll_ms nester::spice::tick]
}

proc nester::spice::finish {name} {
    variable jobs
    set job $jobs($name)
    set dir [dict get $job dir]
    nester::util::write_file [file join $dir console.log] [dict get $job console]
    if {[dict exists $job failure]} {
        set reason [dict get $job failure]
        set log [file join $dir run.log]
        if {[file isfile $log]} {
            set lines [lsearch -all -inline -regexp [split [nester::util::read_file $log] \n] \
                {(?i)error|fatal|not found}]
            if {[llength $lines]} { append reason ": [string trim [lindex $lines 0]]" }
        }
        error $reason
    }
    set log [file join $dir run.log]
    if {![file isfile $log]} { error "ngspice wrote no run.log" }
    set figures [parse_log "[dict get $job console]\n[nester::util::read_file $log]" \
        [dict get $job options -expect]]
    set read [dict get $job options -read]
    if {[llength $read]} {
        if {[catch {{*}$read $dir $figures} result]} { error "reading its files: $result" }
        dict set figures read $result
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Public
# ---------------------------------------------------------------------------

proc nester::spice::run {name deck args} {
    try {
        set figures [run_many [list [list $name $deck $args]] -jobs 1]
    } trap {NESTER SPICE} {message} {
        set dir [job_folder $name [options $name $args]]
        error "ngspice run $name failed in $dir: [dict get $::nester::spice::reasons $name]"
    }
    return [dict get $figures $name]
}

proc nester::spice::run_many {joblist args} {
    variable jobs
    variable running
    variable events
    variable reasons

    set limit [nester::util::parallel_jobs]
    foreach {key value} $args {
        if {$key ne "-jobs" || ![string is integer -strict $value] || $value < 1} {
            error "usage: run_many JOBS ?-jobs N?"
        }
        set limit [expr {min($value, [nester::util::cpu_count])}]
    }
    if {[array size jobs]} { error "run_many is already running" }

    set queue {}
    set folders {}
    foreach job $joblist {
        if {[llength $job] != 3} { error "job '$job' is not {NAME DECK OPTIONS}" }
        lassign $job name deck arguments
        if {$name in $queue} { error "job $name is given twice" }
        folder $name
        set dir [job_folder $name [options $name $arguments]]
        if {$dir in [dict values $folders]} { error "job $name shares the folder $dir" }
        dict set folders $name $dir
        lappend queue $name
    }

    set failures {}
    set reasons {}
    set results {}
    try {
        foreach job $joblist {
            lassign $job name deck arguments
            set options [options $name $arguments]
            set jobs($name) [dict create options $options dir [dict get $folders $name] \
                channel {} console {} eof 0 timedout 0 polls 0]
            if {[catch {prepare [dict get $folders $name] $deck [dict get $options -seed]} message]} {
                dict set jobs($name) failure $message
            }
        }

        # A job is finished, its log read and its -read command run, as soon
        # as it has ended, while the others still run.
        tick
        set waiting $queue
        set started {}
        set outcomes {}
        set running 0
        while {[llength $waiting] || $running > 0} {
            while {[llength $waiting] && $running < $limit} {
                set waiting [lassign $waiting name]
                if {[dict exists $jobs($name) failure]} continue
                if {[catch {start $name} message]} {
                    dict set jobs($name) failure $message
                    continue
                }
                lappend started $name
                incr running
            }
            if {$running > 0} { vwait ::nester::spice::events }
            set still {}
            foreach name $started {
                if {[dict get $jobs($name) channel] ne ""} { lappend still $name; continue }
                dict set outcomes $name [list [catch {finish $name} message] $message]
            }
            set started $still
        }

        # Jobs that never started are finished here, and every outcome is
        # taken in the order of the queue
        foreach name $queue {
            if {![dict exists $outcomes $name]} {
                dict set outcomes $name [list [catch {finish $name} message] $message]
            }
            lassign [dict get $outcomes $name] failed message
            if {$failed} {
                lappend failures $name
                dict set reasons $name $message
            } else {
                dict set results $name $message
            }
        }
    } finally {
        variable ticker
        if {[info exists ticker]} { after cancel $ticker }
        foreach name [array names jobs] {
            set channel [dict get $jobs($name) channel]
            if {$channel ne ""} {
                foreach process [pid $channel] { catch {exec kill $process} }
                catch {close $channel}
            }
        }
        array unset jobs
        set running 0
    }

    if {[llength $failures]} {
        set lines {}
        foreach name $failures {
            lappend lines "$name ([dict get $folders $name]): [dict get $reasons $name]"
        }
        return -code error -errorcode {NESTER SPICE} \
            "ngspice jobs failed: [join $failures {, }]\n[join $lines \n]"
    }
    return $results
}
