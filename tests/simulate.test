# ---------------------------------------------------------------------------
# simulate.test    corner decks and operating-point margins
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

proc celldict {} {
    return {
        devices {
            M1 {model sg13_lv_nmos d a g b s vss b vss role device}
            M2 {model sg13_lv_pmos d a g c s vdd b vdd role device}
            M3 {model sg13_lv_nmos d e g f s vss b vss role switch}
            M4 {model sg13_lv_nmos d h g h s vss b vss role bias}
            M5 {model sg13_lv_nmos d vss g vss s vss b vss role dummy}
            R1 {model rppd p vdd m a body vss}
        }
    }
}

# Operating-point figures with the exempt devices well inside the limit
proc op {args} {
    return [dict merge {margin_m3 0.3 margin_m4 0.3} $args]
}

# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

test simulate-header-defaults {} -body {
    set lines [nester::simulate::header {name sf_cold process sf vdd 1.08 temp -40}]
    lmap line $lines { regsub {^\.lib \S+/} $line {.lib } }
} -result {{.lib cornerMOSlv.lib mos_sf} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.temp -40} {.param vdd=1.08}}

test simulate-header-passives {} -body {
    set lines [nester::simulate::header {name ss_hot process ss vdd 1.08 temp 125 res wcs cap wcs}]
    lmap line [lrange $lines 1 2] { lindex $line end }
} -result {res_wcs cap_wcs}

test simulate-header-no-kit {} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root build nokit]
    try {
        nester::simulate::header {name tt process tt vdd 1.2 temp 27}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {kit model file */nokit/*cornerMOSlv.lib is missing}

test simulate-at-corner-after-title {} -body {
    set deck [nester::simulate::at_corner "* bench\nv1 a 0 1\n.end\n" {name tt process tt vdd 1.2 temp 27}]
    set lines [split [string trim $deck] \n]
    list [lindex $lines 0] [lindex $lines 4] [lindex $lines 5] [lindex $lines end]
} -result {{* bench} {.temp 27} {.param vdd=1.2} .end}

test simulate-at-corner-no-end {} -body {
    nester::simulate::at_corner "* bench\nv1 a 0 1\n" {name tt process tt vdd 1.2 temp 27}
} -returnCodes error -result {bench netlist has no .end line}

test simulate-at-corner-empty {} -body {
    nester::simulate::at_corner "* bench\n" {name tt process tt vdd 1.2 temp 27}
} -returnCodes error -result {bench netlist has no body}

# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

test simulate-transistors-leave-out-dummies {} -body {
    nester::simulate::transistors [celldict]
} -result {M1 sg13_lv_nmos M2 sg13_lv_pmos M3 sg13_lv_nmos M4 sg13_lv_nmos}

test simulate-margin-worst-either-order {} -body {
    set first [nester::simulate::margins [celldict] [op margin_m1 0.120 margin_m2 0.080]]
    set second [nester::simulate::margins [celldict] [op margin_m1 0.080 margin_m2 0.120]]
    list [dict get $first worst_device] [dict get $first worst_margin] \
        [dict get $second worst_device] [dict get $second worst_margin]
} -result {M2 0.080 M1 0.080}

test simulate-margin-just-past-limit {} -body {
    set under [nester::simulate::margins [celldict] [op margin_m1 0.0499 margin_m2 0.2]]
    set above [nester::simulate::margins [celldict] [op margin_m1 0.0501 margin_m2 0.2]]
    list [dict get $under under_limit] [dict get $above under_limit]
} -result {M1 {}}

test simulate-margin-diode-exempt {} -body {
    set result [nester::simulate::margins [celldict] [op margin_m1 0.2 margin_m2 0.2 margin_m4 0.031]]
    list [dict get $result under_limit] [dict get $result worst_device] [dict get $result exempt] \
        [nester::simulate::least_exempt $result diode]
} -result {{} M1 {M3 switch M4 diode} {M4 0.031}}

test simulate-margin-switch-exempt {} -body {
    set result [nester::simulate::margins [celldict] [op margin_m1 0.2 margin_m2 0.2 margin_m3 -0.4]]
    list [dict get $result under_limit] [nester::simulate::least_exempt $result switch]
} -result {{} {M3 -0.4}}

test simulate-exemption-kinds {} -body {
    lmap name {M1 M2 M3 M4} { nester::simulate::exemption [dict get [celldict] devices $name] }
} -result {{} {} switch diode}

test simulate-exemption-no-nets {} -body {
    nester::simulate::exemption {model sg13_lv_nmos s vss b vss}
} -returnCodes error -match glob -result {device has no d net*}

test simulate-margin-missing {} -body {
    nester::simulate::margins [celldict] [op margin_m1 0.1]
} -returnCodes error -result {margin_m2 missing from the operating point}

test simulate-margin-garbled {} -body {
    nester::simulate::margins [celldict] [op margin_m1 0.1 margin_m2 nan]
} -returnCodes error -result {margin_m2 is not a number: 'nan'}

test simulate-op-deck-probes {} -body {
    set deck [nester::simulate::op_deck amp [celldict] /tmp/amp.spice \
        {ibias 5e-6 load_r 10e3 load_c 10e-12 trim 5} 0.05]
    list [regexp -line {^vin\s+inp\s+cm\s+0.05$} $deck] \
        [regexp -line {^vtrim0 trim0 0 \{vdd\}$} $deck] \
        [regexp -line {^vtrim1 trim1 0 0$} $deck] \
        [regexp -line {^vtrim2 trim2 0 \{vdd\}$} $deck] \
        [regexp {@n.x1.xm2.nsg13_lv_pmos\[vdss\]} $deck] [regexp {xm5} $deck] \
        [regexp -line {^x1 vdd 0 inp out out ibias trim0 trim1 trim2 amp$} $deck]
} -result {1 1 1 1 1 0 1}

test simulate-no-bench {} -body {
    nester::simulate::bench_files [file join $root build nowhere]
} -returnCodes error -match glob -result {bench netlist */nowhere/tb_openloop.spice is missing*}

test simulate-tail-just-past-limit {} -body {
    list [expr {[nester::simulate::tail_fraction 4.49e-6 5e-6] < $nester::simulate::tail_fraction}] \
        [expr {[nester::simulate::tail_fraction 4.51e-6 5e-6] < $nester::simulate::tail_fraction}]
} -result {1 0}

test simulate-tail-garbled {} -body {
    nester::simulate::tail_fraction 4.5e-6 0
} -returnCodes error -result {tail current '0' is not a positive number}

# ---------------------------------------------------------------------------
# Margins command
# ---------------------------------------------------------------------------

set out [file join $root build test-simulate]
file delete -force $out

proc margins_in {case json} {
    global out
    set folder [file join $out $case]
    file mkdir [file join $folder build sim]
    if {$json ne ""} { nester::util::write_file [file join $folder build sim hnmc_opamp.json] $json }
    set saved [pwd]
    cd $folder
    try {
        nester::cmd_margins hnmc_opamp
    } finally {
        cd $saved
    }
}

proc report {failures} {
    return [format {{"corners": {"tt": {"op": {"worst_device": "M1", "worst_margin_v": 0.07}}},
        "tail": {"device": "M100", "fraction": 0.95}, "failures": [%s]}} $failures]
}

test simulate-margins-pass {} -body {
    margins_in pass [report ""]
} -result {}

test simulate-margins-fail {} -body {
    margins_in fail [report {"M3 at fs_hot: VDS minus VDSAT 20.9 mV"}]
} -returnCodes error -result {1 under the limit: M3 at fs_hot: VDS minus VDSAT 20.9 mV}

test simulate-margins-lists-exempt {} -body {
    margins_in exempt {{"corners": {"tt": {"op": {"worst_device": "M1", "worst_margin_v": 0.07,
        "exempt": {"M4": "diode", "M6": "diode", "M3": "switch"},
        "margins_v": {"M1": 0.07, "M3": -0.4, "M4": 0.031, "M6": 0.045}}}},
        "tail": {"device": "M100", "fraction": 0.95}, "failures": []}}
} -output "tt       worst VDS minus VDSAT   70.0 mV (M1), exempt diode 31.0 mV (M4), exempt switch -400.0 mV (M3)
ss_cold  tail M100 at 95.0 % of its current with the input low
"

test simulate-least-diode-either-order {} -body {
    lmap pair {{0.031 0.045} {0.045 0.031}} {
        lassign $pair first second
        nester::simulate::least_exempt [dict create exempt {M4 diode M6 diode} \
            margins [dict create M4 $first M6 $second]] diode
    }
} -result {{M4 0.031} {M6 0.031}}

test simulate-margins-exempt-without-figure {} -body {
    margins_in nofigure {{"corners": {"tt": {"op": {"worst_device": "M1", "worst_margin_v": 0.07,
        "exempt": {"M4": "diode"}, "margins_v": {"M1": 0.07}}}},
        "tail": {"device": "M100", "fraction": 0.95}, "failures": []}}
} -returnCodes error -result {build/sim/hnmc_opamp.json: corner tt: exempt devices without a margin}

test simulate-margins-missing {} -body {
    margins_in missing ""
} -returnCodes error -result {simulation build/sim/hnmc_opamp.json is missing (run make simulate)}

test simulate-margins-garbled {} -body {
    margins_in garbled "\{\"corners\": "
} -returnCodes error -match glob -result {build/sim/hnmc_opamp.json is not JSON: *}

test simulate-margins-no-section {} -body {
    margins_in nosection {{"corners": {}, "failures": []}}
} -returnCodes error -result {build/sim/hnmc_opamp.json has no tail}

test simulate-margins-corner-without-op {} -body {
    margins_in noop {{"corners": {"tt": {"loop": {}}}, "tail": {}, "failures": []}}
} -returnCodes error -result {build/sim/hnmc_opamp.json: corner tt has no operating-point margins}

# A report of fewer corners than ss_cold has no tail check, and the margins
# command, which holds the tail, fails on it
test simulate-margins-no-tail {} -body {
    margins_in notail {{"corners": {"tt": {"op": {"worst_device": "M1", "worst_margin_v": 0.07}}}, "failures": []}}
} -returnCodes error -result {build/sim/hnmc_opamp.json has no tail}

test simulate-unknown-corner {} -body {
    nester::cmd_simulate hnmc_opamp -corners {tt nokit_corner}
} -returnCodes error -result {corner nokit_corner is not a locked corner}

test simulate-corners-usage {} -body {
    nester::cmd_simulate hnmc_opamp -corners
} -returnCodes error -result {usage: laz-nester simulate DESIGN ?-corners NAMES?}

cleanupTests
