# ---------------------------------------------------------------------------
# spice.test    ngspice runner, log rule and parallel runs
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

proc deck {name} {
    return [nester::util::read_file [file join $::root tests cases $name.sp]]
}

# Runs BODY with PATH set to VALUE and puts PATH back afterwards
proc with_path {value body} {
    set saved $::env(PATH)
    set ::env(PATH) $value
    try {
        return [uplevel 1 $body]
    } finally {
        set ::env(PATH) $saved
    }
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

test spice-plain-run {} -body {
    nester::spice::run test_spice_ok [deck spice_ok] -expect mid
} -result {mid 8.000000e-01}

test spice-folder-holds-deck-and-init {} -body {
    nester::spice::run test_spice_ok [deck spice_ok] -expect mid -seed 4
    set dir build/runs/test_spice_ok
    set init [nester::util::read_file $dir/.spiceinit]
    list [lindex [split [nester::util::read_file $dir/deck.sp] \n] 1] \
        [string match *psp103.osdi* $init] [lindex [split [string trim $init] \n] end] \
        [file exists $dir/run.log]
} -result {{.option seed=4} 1 {set num_threads=1} 1}

test spice-folder-emptied {} -body {
    set dir build/runs/test_spice_ok
    nester::util::write_file $dir/stale.txt old
    nester::spice::run test_spice_ok [deck spice_ok] -expect mid
    file exists $dir/stale.txt
} -result 0

test spice-own-seed-kept {} -body {
    nester::spice::seeded "title\n.OPTIONS seed=9\nr1 a 0 1\n.end\n" 1
} -result "title\n.OPTIONS seed=9\nr1 a 0 1\n.end\n"

test spice-seed-after-title {} -body {
    nester::spice::seeded "title\nr1 a 0 1\n.end" 3
} -result "title\n.option seed=3\nr1 a 0 1\n.end\n"

test spice-empty-deck {} -body {
    nester::spice::run test_spice_empty "" -expect mid
} -returnCodes error -match glob -result {*test_spice_empty: deck has no title line}

test spice-bad-seed {} -body {
    nester::spice::run test_spice_ok [deck spice_ok] -seed 0
} -returnCodes error -match glob -result {*-seed needs a positive integer*}

test spice-unknown-option {} -body {
    nester::spice::run test_spice_ok [deck spice_ok] -expected mid
} -returnCodes error -match glob -result {*unknown option -expected}

test spice-bad-name {} -body {
    nester::spice::run ../escape [deck spice_ok]
} -returnCodes error -result {bad run name '../escape'}

# ---------------------------------------------------------------------------
# Failing runs
# ---------------------------------------------------------------------------

test spice-error-deck {} -body {
    nester::spice::run test_spice_error [deck spice_error] -expect id
} -returnCodes error -match glob \
    -result {ngspice run test_spice_error failed in */build/runs/test_spice_error: ngspice exited with status 1*unknown subckt*}

test spice-missing-figure {} -body {
    nester::spice::run test_spice_missing [deck spice_missing] -expect {mid gain}
} -returnCodes error -match glob -result {*test_spice_missing: gain missing from output}

test spice-garbled-figure {} -body {
    nester::spice::run test_spice_garbled [deck spice_garbled] -expect gain
} -returnCodes error -match glob -result {*gain is not a number: '1.2.3'}

test spice-no-ngspice {} -body {
    with_path "" { nester::spice::run test_spice_path [deck spice_ok] -expect mid }
} -returnCodes error -match glob -result {*test_spice_path*ngspice not found on PATH}

test spice-no-ngspice-many {} -body {
    with_path /nonexistent {
        nester::spice::run_many [list [list test_spice_path [deck spice_ok] {-expect mid}]]
    }
} -returnCodes error -match glob -result {ngspice jobs failed: test_spice_path*ngspice not found on PATH}

test spice-no-kit {} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/nokit
    try {
        nester::spice::run test_spice_kit [deck spice_ok] -expect mid
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*test_spice_kit: kit file /nonexistent/nokit/*/.spiceinit is missing}

test spice-poll-limit {} -body {
    nester::spice::run test_spice_slow [deck spice_slow] -expect last -timeout_count 10
} -returnCodes error -match glob -result {*test_spice_slow: timed out after 11 polls*}

# ---------------------------------------------------------------------------
# Log rule
# ---------------------------------------------------------------------------

set clean {
Note: No compatibility mode selected!
Circuit: clean
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
id = 1.660197e-07
error_count = 0
@n.xm1.nsg13_lv_nmos[ids] = 1.660197e-07
Note: Simulation executed from .control section
}

test spice-log-clean {} -body {
    nester::spice::parse_log $clean {id error_count}
} -result {id 1.660197e-07 error_count 0 {@n.xm1.nsg13_lv_nmos[ids]} 1.660197e-07}

foreach {name line} {
    error       {Error: unknown subckt: xm1 d g 0 0 sg13_lv_nmoz w=1u}
    lowercase   {error: no such device}
    vector      {Warning from checkvalid: vector nosuch is not available or has zero length.}
    measure     { meas dc bad find v(g) at=5 failed!}
    library     {ERROR, library file nosuch.lib not found}
    timestep    {doAnalyses: TRAN:  Timestep too small; time = 1e-09}
    aborted     {run simulation(s) aborted}
    singular    {Warning: singular matrix:  check node a}
} {
    test spice-log-$name {} -body {
        nester::spice::parse_log "$clean$line\n" id
    } -returnCodes error -match glob -result {error in log: *}
}

test spice-log-singular-recovered {} -body {
    nester::spice::parse_log "Warning: singular matrix:  check node n.x1.r1#i1\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nid = 2e-6\n" id
} -result {id 2e-6}

test spice-log-singular-not-recovered {} -body {
    nester::spice::parse_log "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node n.x1.r1#i1\nid = 2e-6\n" id
} -returnCodes error -result {error in log: before the first analysis: Warning: singular matrix:  check node n.x1.r1#i1}

# ---------------------------------------------------------------------------
# Convergence of each analysis
# ---------------------------------------------------------------------------

proc case_log {name} {
    return [nester::util::read_file [file join $::root tests cases $name.txt]]
}

# The eighth operating point of this trim run fails dynamic and true gmin
# stepping and converges by source stepping
test spice-log-source-stepping-completed {} -body {
    set figures [nester::spice::parse_log [case_log spice_log_source_completed] {idd_7 iq_7 witness_0}]
    list [dict get $figures idd_7] [dict get $figures iq_7]
} -result {3.152375e-04 9.702159e-05}

test spice-log-source-stepping-failed-last {} -body {
    nester::spice::run test_spice_stepping_failed [deck spice_stepping_failed] -expect v(a)
} -returnCodes error -match glob \
    -result {*error in log: analysis 1 ends on a failed stepping: Warning: source stepping failed*}

test spice-log-singular-no-stepping-after {} -body {
    nester::spice::parse_log [case_log spice_log_singular_unstepped] {va vb}
} -returnCodes error -result {error in log: analysis 2: Warning: singular matrix:  check node a}

test spice-log-first-analysis-failed-last-converged {} -body {
    nester::spice::run test_spice_first_op_failed [deck spice_first_op_failed] -expect vb
} -returnCodes error -match glob \
    -result {*error in log: analysis 1 ends on a failed stepping: Warning: source stepping failed | analysis 1: Warning: singular matrix*}

test spice-log-gmin-failed-source-completed {} -body {
    nester::spice::parse_log "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nid = 2e-6\n" id
} -result {id 2e-6}

test spice-log-completed-then-failed {} -body {
    nester::spice::parse_log "Doing analysis at TEMP = 27\nNote: Dynamic gmin stepping completed\nid = 2e-6\nDoing analysis at TEMP = 27\nWarning: spice3 gmin stepping failed\nNote: Transient op finished successfully\n" id
} -returnCodes error -result {error in log: analysis 2 ends on a failed stepping: Warning: spice3 gmin stepping failed}

test spice-log-garbled-unexpected {} -body {
    nester::spice::parse_log "$clean\ngain = 1.2.3\n" id
} -result {id 1.660197e-07 error_count 0 {@n.xm1.nsg13_lv_nmos[ids]} 1.660197e-07}

foreach value {nan inf 0x10 1e 1.0e+00,} {
    test spice-log-not-number-$value {} -body {
        nester::spice::parse_log "gain = $value\n" gain
    } -returnCodes error -result "gain is not a number: '$value'"
}

test spice-log-twice-rising {} -body {
    nester::spice::parse_log "gain = 1\ngain = 2\n" gain
} -returnCodes error -result {gain printed twice with different values}

test spice-log-twice-falling {} -body {
    nester::spice::parse_log "gain = 2\ngain = 1\n" gain
} -returnCodes error -result {gain printed twice with different values}

test spice-log-twice-same {} -body {
    nester::spice::parse_log "gain = 2\ngain = 2.0\n" gain
} -result {gain 2.0}

test spice-log-every-problem {} -body {
    nester::spice::parse_log "Error: bad\nb = x\n" {a b}
} -returnCodes error -result {error in log: Error: bad; a missing from output; b is not a number: 'x'}

# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

test spice-mismatch-repeats {} -body {
    set first [nester::spice::run test_spice_mismatch [deck spice_mismatch] -expect id]
    set second [nester::spice::run test_spice_mismatch [deck spice_mismatch] -expect id]
    puts "mismatch seed 1: [dict get $first id] A, again [dict get $second id] A"
    expr {[dict get $first id] == [dict get $second id]}
} -result 1

test spice-mismatch-other-seed {} -body {
    set first [nester::spice::run test_spice_mismatch [deck spice_mismatch] -expect id]
    set other [nester::spice::run test_spice_mismatch [deck spice_mismatch] -expect id -seed 2]
    puts "mismatch seed 2: [dict get $other id] A"
    expr {[dict get $first id] != [dict get $other id]}
} -result 1

# ---------------------------------------------------------------------------
# Parallel runs
# ---------------------------------------------------------------------------

test spice-many-two-jobs {} -body {
    set figures [nester::spice::run_many [list \
        [list test_spice_many_a [deck spice_ok] {-expect mid}] \
        [list test_spice_many_b [deck spice_mismatch] {-expect id}]]]
    list [dict keys $figures] [dict get $figures test_spice_many_a mid] \
        [string is double [dict get $figures test_spice_many_b id]]
} -result {{test_spice_many_a test_spice_many_b} 8.000000e-01 1}

test spice-many-names-every-failure {} -body {
    file delete -force build/runs/test_spice_many_ok
    set status [catch {nester::spice::run_many [list \
        [list test_spice_many_error [deck spice_error] {-expect id}] \
        [list test_spice_many_ok [deck spice_ok] {-expect mid}] \
        [list test_spice_many_garbled [deck spice_garbled] {-expect gain}]] -jobs 2} message]
    list $status [lindex [split $message \n] 0] [file exists build/runs/test_spice_many_ok/run.log]
} -result {1 {ngspice jobs failed: test_spice_many_error, test_spice_many_garbled} 1}

# A job's -read command runs on its folder and figures once it has ended
test spice-many-read-command {} -body {
    proc read_mid {folder figures} {
        return [list [file tail $folder] [dict get $figures mid] [file exists [file join $folder run.log]]]
    }
    set figures [nester::spice::run_many [list \
        [list test_spice_read_a [deck spice_ok] {-expect mid -read read_mid}] \
        [list test_spice_read_b [deck spice_ok] {-expect mid}]]]
    list [dict get $figures test_spice_read_a read] [dict exists $figures test_spice_read_b read]
} -result {{test_spice_read_a 8.000000e-01 1} 0}

test spice-many-read-command-fails {} -body {
    proc read_fails {folder figures} { error "no such sweep" }
    set status [catch {nester::spice::run_many [list \
        [list test_spice_read_c [deck spice_ok] {-expect mid -read read_fails}]]} message]
    list $status [lindex [split $message \n] 1]
} -match glob -result {1 {test_spice_read_c (*): reading its files: no such sweep}}

test spice-folder-elsewhere {} -body {
    set dir [file join $root build test-spice elsewhere]
    file delete -force build/runs/test_spice_elsewhere
    set figures [nester::spice::run test_spice_elsewhere [deck spice_ok] -expect mid -dir $dir]
    list $figures [file exists $dir/run.log] [file exists build/runs/test_spice_elsewhere]
} -result {{mid 8.000000e-01} 1 0}

test spice-folder-relative-refused {} -body {
    nester::spice::run test_spice_relative [deck spice_ok] -dir build/test-spice/relative
} -returnCodes error -result {job test_spice_relative: -dir needs an absolute path, not 'build/test-spice/relative'}

test spice-many-same-folder {} -body {
    set dir [file join $root build test-spice shared]
    nester::spice::run_many [list [list test_spice_one [deck spice_ok] [list -dir $dir]] \
        [list test_spice_two [deck spice_ok] [list -dir $dir]]]
} -returnCodes error -match glob -result {job test_spice_two shares the folder */test-spice/shared}

test spice-many-same-name {} -body {
    nester::spice::run_many [list [list test_spice_twice [deck spice_ok] {}] \
        [list test_spice_twice [deck spice_ok] {}]]
} -returnCodes error -result {job test_spice_twice is given twice}

test spice-many-bad-jobs {} -body {
    nester::spice::run_many {} -jobs 0
} -returnCodes error -result {usage: run_many JOBS ?-jobs N?}

test spice-jobs-from-env {} -body {
    set saved [expr {[info exists ::env(NESTER_JOBS)] ? $::env(NESTER_JOBS) : ""}]
    set ::env(NESTER_JOBS) 2
    set first [nester::util::parallel_jobs]
    set ::env(NESTER_JOBS) two
    set status [catch {nester::util::parallel_jobs} message]
    set ::env(NESTER_JOBS) $saved
    list $first $status $message
} -result [list [expr {min(2, [nester::util::cpu_count])}] 1 \
    {NESTER_JOBS must be a positive integer, not 'two'}]

# One job over the processor count is cut back to it.
test spice-jobs-capped-at-nproc {} -body {
    set saved [expr {[info exists ::env(NESTER_JOBS)] ? $::env(NESTER_JOBS) : ""}]
    set cpus [nester::util::cpu_count]
    set ::env(NESTER_JOBS) [expr {$cpus + 1}]
    set count [nester::util::parallel_jobs]
    set ::env(NESTER_JOBS) $saved
    expr {$count == $cpus}
} -result 1

cleanupTests
