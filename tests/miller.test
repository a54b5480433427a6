# ---------------------------------------------------------------------------
# miller.test    Miller reference sizing and factor-of-two check
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester
if {[info commands nester::cmd_factor] eq ""} { source [file join $root lib nester miller.tcl] }

set out [file join $root build test-miller]
file delete -force $out
file mkdir $out
set limits signoff/hnmc_opamp.limits.toml
set corners [nester::util::corners $limits]
foreach corner $corners {
    if {[dict get $corner name] eq "tt"} { set tt $corner }
}
set pi [expr {acos(-1)}]

# tables of the locked corners only
nester::gmid::ensure [nester::gmid::corner_tables $limits]

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# The design's spec with its reference read from tests/cases, changed by
# CHANGES {KEY VALUE ...} where a key may be a path such as {reference size}
proc spec_with {name changes} {
    global out
    set spec [nester::util::read_dict designs/miller_opamp/spec.tcl]
    dict set spec reference size tests/cases/miller_reference_size.tcl
    dict set spec reference simulation tests/cases/miller_reference_sim.json
    foreach {key value} $changes { dict set spec {*}$key $value }
    set path [file join $out $name.spec.tcl]
    set text ""
    dict for {key value} $spec { append text "$key [list $value]\n" }
    nester::util::write_file $path $text
    return $path
}

set target_gm10 [expr {0.0007874 + 0.0008793}]
set size_file [file join $out miller_opamp.tcl]
set size_failed [catch {
    nester::cmd_size miller_opamp -spec [spec_with miller_opamp {}] -limits $limits -out $size_file
} size_error]

proc sizing {} {
    global size_failed size_error size_file
    if {$size_failed} { error "sizing failed: $size_error" }
    return [nester::util::read_dict $size_file]
}

proc dimension {key} { dict get [sizing] dimensioning $key }

# A small-signal stage of the equality-sized Miller stand-in
proc standin_stage {} {
    return {
        gm1 55e-6 gds1 0.1e-6 gm2 55e-6 gds2 0.1e-6 gds5 1e-6 cs 10e-15
        gm3 50e-6 gds3 1e-6 cm 10e-15 gm4 50e-6 gds4 1e-6 c1 50e-15
        gm6 0.924e-3 gds6 50e-6 gds7 34.7e-6 cout 0.5e-12 cgd 1e-15 cc 1e-12
        rl 10e3 cl 10e-12
    }
}

# Entries for the judge, the four-stage one first
proc entries {hnmc miller} {
    set base {gm10 1.667e-3 load_r 10e3 load_c 10e-12 phase_margin_deg 66.8}
    list [dict merge $base {design hnmc_opamp gbw_hz 1e6} $hnmc] \
        [dict merge $base {design miller_opamp gbw_hz 2e6} $miller]
}

proc verdict {hnmc miller} {
    lassign [nester::miller::judge {*}[entries $hnmc $miller]] ratio failures
    list [format %.4f $ratio] [llength $failures]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

proc xschem_netlist {dir cell top} {
    set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
    file mkdir [file join $dir home .xschem]
    set saved [pwd]
    cd $dir
    try {
        exec env HOME=[file join $dir home] PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
            --tcl "set top_is_subckt $top; set undo_type memory" -o $dir -N $cell.spice $cell.sch 2>@1
    } finally {
        cd $saved
    }
    return [nester::util::read_file [file join $dir $cell.spice]]
}

# Benches of the sized Miller amplifier, netlisted as the flow does
set benches_dir [file join $out xschem]
set benches_failed [catch {
    nester::cmd_schematic miller_opamp -size $size_file -out $benches_dir
    foreach bench {openloop loop} { xschem_netlist $benches_dir tb_$bench 0 }
} benches_error]

proc benches {} {
    global benches_failed benches_error benches_dir
    if {$benches_failed} { error "benches failed: $benches_error" }
    return $benches_dir
}

# The stand-ins take the nine pins of hnmc_opamp, so the bench writer's
# defaults serve them. xschem writes an empty copy of each cell, which is
# dropped for the stand-in netlists.
proc standin_benches {cell} {
    global out root
    set dir [file join $out $cell]
    file delete -force $dir
    file mkdir $dir
    set pins {vdd vss inp inn out ibias trim0 trim1 trim2}
    nester::util::write_file [file join $dir $cell.sym] \
        [nester::xschem::symbol_text $cell [dict create ports $pins]]
    set texts [nester::benches::texts $cell {
        load_r 10e3 load_c 10e-12 ibias 5e-6 trim 0 n1 n1 n2 n2 ugf 7e6 pole 1e8 gain_hz 0.1
    }]
    foreach bench {openloop loop} {
        nester::util::write_file [file join $dir tb_$bench.sch] [dict get $texts tb_$bench.sch]
        set lines {}
        set inside 0
        foreach line [split [xschem_netlist $dir tb_$bench 0] \n] {
            if {[regexp "^\\.subckt $cell " $line]} { set inside 1 }
            if {!$inside} { lappend lines $line }
            if {$inside && [regexp {^\.ends} $line]} { set inside 0 }
        }
        set lines [linsert $lines 1 ".include [file join $root tests cases miller_equality.sp]"]
        nester::util::write_file [file join $dir tb_$bench.spice] [join $lines \n]\n
    }
    return $dir
}

set standins_failed [catch {
    set standin_dirs [dict create \
        miller_equality_hnmc   [standin_benches miller_equality_hnmc] \
        miller_equality_miller [standin_benches miller_equality_miller]]
} standins_error]
set standin_sizes {
    miller_equality_hnmc   tests/cases/miller_equality_hnmc.tcl
    miller_equality_miller tests/cases/miller_equality_miller.tcl
}

proc standins {} {
    global standins_failed standins_error standin_dirs
    if {$standins_failed} { error "stand-in benches failed: $standins_error" }
    return $standin_dirs
}

proc factor_standins {first second args} {
    global standin_sizes
    nester::cmd_factor $first $second -benches [standins] -size $standin_sizes {*}$args
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

test miller-size-gm10-within-5-percent {} -body {
    global target_gm10
    list [expr {abs([dimension gm10] / $target_gm10 - 1) < 0.05}] \
        [expr {abs([dimension gm10_op] / $target_gm10 - 1) < 0.05}] \
        [expr {[dimension gm10_target] == [nester::size::fmt $target_gm10]}]
} -result {1 1 1}

test miller-size-output-device-is-gm10 {} -body {
    set device [dict get [sizing] cells miller_opamp devices M6]
    list [dict get $device model] [dict get $device g] [dict get $device d] \
        [expr {[dict get $device gm] == [dimension gm10]}]
} -result {sg13_lv_nmos n1 out 1}

test miller-size-kit-devices-only {} -body {
    lsort -unique [lmap {name device} [dict get [sizing] cells miller_opamp devices] {
        dict get $device model
    }]
} -result {cap_cmim sg13_lv_nmos sg13_lv_pmos}

test miller-size-ports {} -body {
    dict get [sizing] cells miller_opamp ports
} -result {vdd vss inp inn out ibias}

test miller-size-same-load {} -body {
    set benches [dict get [sizing] benches]
    list [dict get $benches load_r] [dict get $benches load_c] [dict get $benches only]
} -result {10e3 10e-12 {openloop loop}}

# The network's margin at the drawn capacitor meets the reference's within
# the capacitor's rounding, and the fraction is the predicted crossover
# over the plain bound gm10 / (2 cl).
test miller-size-fraction-solved {} -body {
    global pi
    set predicted [dict get [sizing] predicted tt]
    set bound [expr {[dimension gm10_op] / (2 * [dimension cl])}]
    set fraction [expr {2 * $pi * [dict get $predicted ugf_hz] / $bound}]
    list [expr {abs([dict get $predicted phase_margin_deg] - [dimension pm_target]) < 0.5}] \
        [expr {abs($fraction / [dimension fraction] - 1) < 0.002}] \
        [expr {[dimension fraction] > 0.3 && [dimension fraction] < 1.2}]
} -result {1 1 1}

# The 10 kOhm load holds the output stage's gain under gm10 RL.
test miller-size-counts-output-gain {} -body {
    set gain [dimension output_gain]
    list [expr {$gain > 2 && $gain < [dimension gm10_op] * 10e3}] \
        [expr {[dimension estimate_hz] < [dimension gm1] / (2 * $::pi * [dimension cc])}]
} -result {1 1}

test miller-size-cl-without-cc {} -body {
    dimension cl
} -result [nester::size::fmt [expr {10e-12 + 300e-15}]]

test miller-solve-meets-target {} -body {
    set stage [standin_stage]
    set cc [nester::miller::solve test-miller $stage 62.0 {0.2e-12 8e-12} 20]
    dict set stage cc $cc
    set margin [dict get [nester::miller::network test-miller-solved $stage] phase_margin_deg]
    expr {abs($margin - 62.0) < 0.05}
} -result 1

test miller-solve-target-out-of-range {} -body {
    nester::miller::solve test-miller [standin_stage] 89.5 {0.2e-12 8e-12} 20
} -returnCodes error -match glob -result {a phase margin of 89.5 degrees is outside *}

test miller-network-missing-element {} -body {
    nester::miller::network_deck broken [dict remove [standin_stage] cgd]
} -returnCodes error -result {network broken: no cgd}

test miller-network-garbled-element {} -body {
    nester::miller::network_deck broken [dict merge [standin_stage] {gm6 1.5mS}]
} -returnCodes error -result {network broken: gm6 '1.5mS' is not a positive number}

test miller-size-missing-simulation {} -body {
    nester::cmd_size miller_opamp -spec [spec_with nosim {{reference simulation} build/none.json}] \
        -limits $limits -out [file join $out nosim.tcl]
} -returnCodes error -result {missing file build/none.json}

test miller-size-garbled-simulation {} -setup {
    nester::util::write_file [file join $out garbled.json] "\{\"corners\": \{\"tt\": "
} -body {
    nester::cmd_size miller_opamp -spec [spec_with garbled \
        [list {reference simulation} [file join $out garbled.json]]] \
        -limits $limits -out [file join $out garbled.tcl]
} -returnCodes error -match glob -result {*garbled.json is not JSON*}

test miller-size-simulation-without-margin {} -setup {
    nester::util::write_file [file join $out nomargin.json] {{"corners": {"tt": {"openloop": {"gain_db": 110}}}}}
} -body {
    nester::cmd_size miller_opamp -spec [spec_with nomargin \
        [list {reference simulation} [file join $out nomargin.json]]] \
        -limits $limits -out [file join $out nomargin.tcl]
} -returnCodes error -match glob -result {*nomargin.json has no loop phase_margin_deg at tt}

test miller-size-reference-without-output-device {} -body {
    nester::cmd_size miller_opamp -spec [spec_with nodevice {{reference output} {M400 M499}}] \
        -limits $limits -out [file join $out nodevice.tcl]
} -returnCodes error -result {tests/cases/miller_reference_size.tcl has no gm of M499 in hnmc_opamp}

test miller-size-other-load {} -body {
    nester::cmd_size miller_opamp -spec [spec_with otherload {load_r 5e3}] \
        -limits $limits -out [file join $out otherload.tcl]
} -returnCodes error -result {load_r 5e3 differs from 10000.0 of hnmc_opamp}

test miller-size-writes-nothing-on-error {} -body {
    file exists [file join $out otherload.tcl]
} -result 0

# ---------------------------------------------------------------------------
# Schematic and benches
# ---------------------------------------------------------------------------

test miller-schematic-views {} -body {
    lsort [glob -tails -directory [benches] *.sch *.sym]
} -result {miller_opamp.sch miller_opamp.sym tb_loop.sch tb_openloop.sch}

test miller-netlist-cell {} -body {
    set text [xschem_netlist [benches] miller_opamp 1]
    list [regexp -line {^\.subckt miller_opamp vdd vss inp inn out ibias$} $text] \
        [lsort -unique [regexp -all -inline -line {(?:sg13_lv_nmos|sg13_lv_pmos|cap_cmim) } $text]] \
        [regexp -line {^XCC n1 out cap_cmim } $text]
} -result {1 {{cap_cmim } {sg13_lv_nmos } {sg13_lv_pmos }} 1}

test miller-bench-places-six-pins {} -body {
    regexp -inline -line {^x1 .*$} [nester::util::read_file [file join [benches] tb_openloop.spice]]
} -result {{x1 vdd 0 inp inn out ibias miller_opamp}}

proc measured_miller {} {
    global tt size_file measured
    if {![info exists measured]} {
        set entry [nester::miller::entry miller_opamp $size_file [benches]]
        set measured [lindex [nester::miller::measure [list $entry] $tt] 0]
    }
    return $measured
}

# The reported gain-bandwidth against gm1 / (2 pi Cc) times A2 / (1 + A2),
# the output-stage gain A2 counted. Without that factor the hand figure
# misses by more than the tolerance, and a doubled or halved one by far more.
test miller-gain-bandwidth-by-hand {} -body {
    global pi
    set gain [dimension output_gain]
    set hand [expr {[dimension gm1] / (2 * $pi * [dimension cc]) * $gain / (1 + $gain)}]
    expr {abs([dict get [measured_miller] gbw_hz] / $hand - 1) < 0.10}
} -result 1

test miller-simulated-margin-near-target {} -body {
    expr {abs([dict get [measured_miller] phase_margin_deg] - [dimension pm_target]) <= 3.0}
} -result 1

# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------

test miller-judge-inside {} -body {
    verdict {} {}
} -result {2.0000 0}

test miller-judge-window-low-end {} -body {
    list [verdict {} {gbw_hz 1.599e6}] [verdict {} {gbw_hz 1.601e6}]
} -result {{1.5990 1} {1.6010 0}}

test miller-judge-window-high-end {} -body {
    list [verdict {} {gbw_hz 2.499e6}] [verdict {} {gbw_hz 2.501e6}]
} -result {{2.4990 0} {2.5010 1}}

# The ratio is the Miller design's over the four-stage one, so the two in
# the other order read 0.5.
test miller-judge-order {} -body {
    lassign [entries {} {}] hnmc miller
    lassign [nester::miller::judge $miller $hnmc] ratio failures
    list [format %.4f $ratio] [llength $failures]
} -result {0.5000 1}

test miller-judge-margin-both-signs {} -body {
    list [verdict {} {phase_margin_deg 69.7}] [verdict {} {phase_margin_deg 63.9}] \
        [verdict {} {phase_margin_deg 69.9}] [verdict {} {phase_margin_deg 63.7}] \
        [verdict {phase_margin_deg 69.9} {}] [verdict {phase_margin_deg 63.7} {}]
} -result {{2.0000 0} {2.0000 0} {2.0000 1} {2.0000 1} {2.0000 1} {2.0000 1}}

test miller-judge-gm10-both-signs {} -body {
    list [verdict {} {gm10 1.750e-3}] [verdict {} {gm10 1.584e-3}] \
        [verdict {} {gm10 1.755e-3}] [verdict {} {gm10 1.580e-3}]
} -result {{2.0000 0} {2.0000 0} {2.0000 1} {2.0000 1}}

test miller-judge-other-load {} -body {
    verdict {} {load_c 20e-12}
} -result {2.0000 1}

test miller-judge-every-failure-named {} -body {
    lassign [nester::miller::judge {*}[entries {} {gbw_hz 5e6 phase_margin_deg 80 gm10 1e-3}]] ratio failures
    lmap failure $failures { lindex $failure 0 }
} -result {gm10 phase gain-bandwidth}

test miller-judge-missing-figure {} -body {
    lassign [entries {} {}] hnmc miller
    nester::miller::judge $hnmc [dict remove $miller gbw_hz]
} -returnCodes error -result {factor entry has no gbw_hz}

test miller-judge-garbled-figure {} -body {
    verdict {} {gbw_hz 2MHz}
} -returnCodes error -result {miller_opamp gbw_hz '2MHz' is not a positive number}

test miller-judge-garbled-margin {} -body {
    verdict {phase_margin_deg nan} {}
} -returnCodes error -result {hnmc_opamp phase margin 'nan' is not a number}

# ---------------------------------------------------------------------------
# Factor command
# ---------------------------------------------------------------------------
# The equality-sized pair of finding 5: read a decade below the predicted
# unity-gain frequencies its ratio lies inside the window, and the pair fails
# because the Miller design has some 23 degrees more phase margin.

test miller-factor-equality-pair-fails {} -body {
    factor_standins miller_equality_hnmc miller_equality_miller
} -returnCodes error -match glob -output {*ratio miller_equality_miller / miller_equality_hnmc 1.6*} \
    -result {phase margins differ by +2?.? degrees, more than 3.0}

test miller-factor-either-order {} -body {
    factor_standins miller_equality_miller miller_equality_hnmc
} -returnCodes error -match glob -output {*ratio miller_equality_miller / miller_equality_hnmc 1.6*} \
    -result {phase margins differ by +2?.? degrees, more than 3.0}

test miller-factor-stand-in-figures {} -body {
    set entries {}
    foreach {design path} $standin_sizes {
        lappend entries [nester::miller::entry $design $path [dict get [standins] $design]]
    }
    lassign [nester::miller::measure $entries $tt] hnmc miller
    list [expr {abs([dict get $hnmc gbw_hz] / 3.501e6 - 1) < 0.02}] \
        [expr {abs([dict get $hnmc phase_margin_deg] - 45.3) < 2}] \
        [expr {abs([dict get $miller gbw_hz] / (7.003e6 * 5 / 6.0) - 1) < 0.02}]
} -result {1 1 1}

test miller-factor-sizing-of-another-design {} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes {miller_equality_miller tests/cases/miller_equality_hnmc.tcl}]
} -returnCodes error -result {tests/cases/miller_equality_hnmc.tcl is not a sizing of miller_equality_miller}

# A second four-stage design, its benches renamed, instead of the Miller one
test miller-factor-two-hnmc-designs {} -setup {
    set twin [file join $out hnmc_twin]
    file mkdir $twin
    foreach bench {openloop loop} {
        set path [file join [dict get [standins] miller_equality_hnmc] tb_$bench.spice]
        nester::util::write_file [file join $twin tb_$bench.spice] \
            [string map {miller_equality_hnmc hnmc_twin} [nester::util::read_file $path]]
    }
    nester::util::write_file [file join $out hnmc_twin.tcl] [string map {miller_equality_hnmc hnmc_twin} \
        [nester::util::read_file tests/cases/miller_equality_hnmc.tcl]]
} -body {
    nester::cmd_factor miller_equality_hnmc hnmc_twin \
        -benches [dict create miller_equality_hnmc [dict get [standins] miller_equality_hnmc] hnmc_twin $twin] \
        -size [dict create miller_equality_hnmc tests/cases/miller_equality_hnmc.tcl \
            hnmc_twin [file join $out hnmc_twin.tcl]]
} -returnCodes error -result {factor compares one hnmc and one miller design, not hnmc and hnmc}

test miller-factor-same-design-twice {} -body {
    nester::cmd_factor miller_opamp miller_opamp -benches {}
} -returnCodes error -match glob -result {usage: laz-nester factor*}

test miller-factor-missing-benches {} -body {
    nester::cmd_factor miller_equality_hnmc miller_equality_miller \
        -benches [dict remove [standins] miller_equality_miller] -size $standin_sizes
} -returnCodes error -result {no -benches folder for miller_equality_miller}

test miller-factor-missing-bench-file {} -body {
    file mkdir [file join $out empty]
    factor_standins miller_equality_hnmc miller_equality_miller -benches \
        [dict merge [standins] [list miller_equality_miller [file join $out empty]]]
} -returnCodes error -match glob -result {missing file */empty/tb_openloop.spice}

test miller-factor-bench-of-another-design {} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -benches \
        [dict merge [standins] [list miller_equality_miller [dict get [standins] miller_equality_hnmc]]]
} -returnCodes error -match glob -result {*tb_openloop.spice does not place miller_equality_miller}

test miller-factor-missing-sizing {} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes {miller_equality_miller build/none.tcl}]
} -returnCodes error -result {missing file build/none.tcl}

test miller-factor-garbled-sizing {} -setup {
    nester::util::write_file [file join $out garbled_size.tcl] "design miller_equality_miller predicted \{\n"
} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes [list miller_equality_miller [file join $out garbled_size.tcl]]]
} -returnCodes error -match glob -result {*garbled_size.tcl is not a dict}

test miller-factor-sizing-without-prediction {} -setup {
    nester::util::write_file [file join $out noprediction.tcl] \
        "design miller_equality_miller\ntopology miller\ndimensioning {gm10 0.924e-3}\nbenches {load_r 10e3 load_c 10e-12}\n"
} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes [list miller_equality_miller [file join $out noprediction.tcl]]]
} -returnCodes error -match glob -result {*noprediction.tcl has no predicted ugf_hz at tt}

test miller-factor-garbled-prediction {} -setup {
    nester::util::write_file [file join $out badprediction.tcl] \
        "design miller_equality_miller\ntopology miller\ndimensioning {gm10 0.924e-3}\npredicted {tt {ugf_hz 7MHz}}\nbenches {load_r 10e3 load_c 10e-12}\n"
} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes [list miller_equality_miller [file join $out badprediction.tcl]]]
} -returnCodes error -match glob -result {*predicted ugf_hz '7MHz' is not a positive number}

# A reading past the top of the sweep leaves the figure out of the log.
test miller-factor-missing-figure {} -setup {
    nester::util::write_file [file join $out farprediction.tcl] \
        "design miller_equality_miller\ntopology miller\ndimensioning {gm10 0.924e-3}\npredicted {tt {ugf_hz 1e12}}\nbenches {load_r 10e3 load_c 10e-12}\n"
} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -size \
        [dict merge $standin_sizes [list miller_equality_miller [file join $out farprediction.tcl]]]
} -returnCodes error -match glob -result {*factor_gain_db missing from output*}

test miller-factor-limits-without-tt {} -setup {
    nester::util::write_file [file join $out nott.toml] \
        "\[\[corner\]\]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\n"
} -body {
    factor_standins miller_equality_hnmc miller_equality_miller -limits [file join $out nott.toml]
} -returnCodes error -match glob -result {*nott.toml has no tt corner}

test miller-gain-deck-needs-one-endc {} -body {
    nester::miller::gain_deck "* deck\nr1 a 0 1\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n" $tt 1e5
} -returnCodes error -result {open-loop bench has 2 .endc lines, not one}

test miller-gain-deck-reading {} -body {
    set deck [nester::miller::gain_deck "* deck\nr1 out 0 1\n.control\nop\n.endc\n.end\n" $tt 398600]
    regexp -all -line {^meas ac factor_gain_db find factor_gain at=398600$} $deck
} -result 1

cleanupTests
