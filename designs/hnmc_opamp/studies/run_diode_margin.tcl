#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_diode_margin.tcl    VDS minus VDSAT of an NMOS diode over corners
# ---------------------------------------------------------------------------
# tclsh run_diode_margin.tcl, from the repository's root

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require nester

set width 10
set jobs {}
set cases {}
foreach length {1 2 4} {
    foreach density {0.1e-6 0.2e-6 0.4e-6 0.8e-6 1.6e-6} {
        foreach {process temp} {tt 27 ff 125 ff -40 ss -40} {
            set name diode-$length-$density-$process-$temp
            set current [expr {$density * $width}]
            set deck [join [list "* diode margin" \
                ".lib cornerMOSlv.lib mos_$process" \
                ".temp $temp" \
                "id 0 d dc $current" \
                "xm1 d d 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1" \
                .control op \
                "let vgs = v(d)" \
                "let vdsat = @n.xm1.nsg13_lv_nmos\[vdss\]" \
                "let margin = vgs - vdsat" \
                "let gmid = @n.xm1.nsg13_lv_nmos\[gm\] / @n.xm1.nsg13_lv_nmos\[ids\]" \
                "print vgs vdsat margin gmid" .endc .end] \n]\n
            lappend jobs [list $name $deck {-expect {vgs vdsat margin gmid}}]
            lappend cases $name [list $length $density $process $temp]
        }
    }
}
set results [nester::spice::run_many $jobs]

puts [format "%-5s %-8s %-8s %7s %7s %9s %6s" L ID/W corner VGS VDSAT margin gm/ID]
foreach {name key} $cases {
    lassign $key length density process temp
    set figures [dict get $results $name]
    puts [format "%-5s %-8s %-8s %7.3f %7.3f %6.1f mV %6.1f" $length $density $process/$temp \
        [dict get $figures vgs] [dict get $figures vdsat] \
        [expr {1000 * [dict get $figures margin]}] [dict get $figures gmid]]
}
