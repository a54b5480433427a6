#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# all.tcl    runs every tcltest suite and sums the results
# ---------------------------------------------------------------------------
# A suite that crashes or prints no summary counts as one failure. Skipped
# tests count as failures. A failure named in tests/misses stays listed and
# does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set only [lindex $argv 0]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$only ne ""} {
    set files [lsearch -all -inline -glob $files *$only*]
}
if {![llength $files]} {
    puts "no suite matches '$only'"
    exit 1
}

set passed 0
set failed 0
set listed {}
set unlisted {}

foreach file $files {
    set name [file tail $file]
    puts "---- $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set names {}
    foreach {whole test} $failures { lappend names $test }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        incr failed
        lappend unlisted "$name (no summary)"
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$skip > 0} { lappend unlisted "$name ($skip skipped)" }
    foreach test $names {
        if {$test in $misses} {
            lappend listed $test
        } else {
            lappend unlisted $test
        }
    }
}

if {[llength $listed]} { puts "listed misses: [join $listed {, }]" }
if {[llength $unlisted]} { puts "failures: [join $unlisted {, }]" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
