# ---------------------------------------------------------------------------
# predict.test    prediction check against simulated figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-predict]
file delete -force $out
file mkdir $out

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

proc predicted {} {
    return {
        tt {gain_db 120 ugf_hz 3.5e6 phase_margin_deg 63 pole_hz 50e6 midband_db 6.0 iq_a 60e-6}
        ss_cold {gain_db 125 ugf_hz 3.0e6 phase_margin_deg 66 pole_hz 40e6 midband_db 6.0 iq_a 55e-6}
    }
}

proc simulated {} {
    return {
        tt {openloop {gain_db 118 ugf_hz 3.4e6} loop {phase_margin_deg 61}
            pole {pole_hz 48e6 midband_db 6.2} op {iq_a 58e-6}}
        ss_cold {openloop {gain_db 121 ugf_hz 2.9e6} loop {phase_margin_deg 64}
            pole {pole_hz 41e6 midband_db 5.9} op {iq_a 57e-6}}
    }
}

# misses after one simulated figure is set to VALUE
proc misses_with {corner bench name value} {
    set simulated [simulated]
    dict set simulated $corner $bench $name $value
    lindex [nester::predict::judge {tt ss_cold} [predicted] $simulated] 1
}

# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------

test predict-all-hold {} -body {
    lindex [nester::predict::judge {tt ss_cold} [predicted] [simulated]] 1
} -result {}

# 3.5 MHz predicted: the simulated figure may lie from 2.692 to 5.0 MHz
test predict-ugf-just-inside-both {} -body {
    list [misses_with tt openloop ugf_hz 2.70e6] [misses_with tt openloop ugf_hz 4.99e6]
} -result {{} {}}

test predict-ugf-simulated-just-above {} -body {
    misses_with tt openloop ugf_hz 5.01e6
} -result {{ugf_hz at tt}}

test predict-ugf-simulated-just-below {} -body {
    misses_with tt openloop ugf_hz 2.69e6
} -result {{ugf_hz at tt}}

test predict-phase-just-outside-both {} -body {
    list [misses_with ss_cold loop phase_margin_deg 57.9] \
        [misses_with ss_cold loop phase_margin_deg 74.1] \
        [misses_with ss_cold loop phase_margin_deg 58.1] \
        [misses_with ss_cold loop phase_margin_deg 73.9]
} -result {{{phase_margin_deg at ss_cold}} {{phase_margin_deg at ss_cold}} {} {}}

test predict-pole-just-outside-both {} -body {
    list [misses_with tt pole pole_hz 38.4e6] [misses_with tt pole pole_hz 71.5e6] \
        [misses_with tt pole pole_hz 38.5e6] [misses_with tt pole pole_hz 71.4e6]
} -result {{{pole_hz at tt}} {{pole_hz at tt}} {} {}}

test predict-gain-just-outside-both {} -body {
    list [misses_with tt openloop gain_db 113.9] [misses_with tt openloop gain_db 126.1] \
        [misses_with tt openloop gain_db 114.1] [misses_with tt openloop gain_db 125.9]
} -result {{{gain_db at tt}} {{gain_db at tt}} {} {}}

test predict-midband-just-outside-both {} -body {
    list [misses_with tt pole midband_db 3.9] [misses_with tt pole midband_db 8.1] \
        [misses_with tt pole midband_db 4.1] [misses_with tt pole midband_db 7.9]
} -result {{{midband_db at tt}} {{midband_db at tt}} {} {}}

test predict-iq-just-outside-both {} -body {
    list [misses_with tt op iq_a 46.0e-6] [misses_with tt op iq_a 85.8e-6] \
        [misses_with tt op iq_a 46.3e-6] [misses_with tt op iq_a 85.6e-6]
} -result {{{iq_a at tt}} {{iq_a at tt}} {} {}}

# A pole read at half its frequency, as with gm30 halved, and a UGF
# predicted at twice the simulated one
test predict-factor-of-two {} -body {
    list [misses_with tt pole pole_hz 25e6] [misses_with tt openloop ugf_hz 1.75e6]
} -result {{{pole_hz at tt}} {{ugf_hz at tt}}}

# ---------------------------------------------------------------------------
# Missing and garbled figures
# ---------------------------------------------------------------------------

test predict-missing-simulated {} -body {
    set simulated [simulated]
    dict unset simulated tt pole pole_hz
    nester::predict::judge {tt ss_cold} [predicted] $simulated
} -returnCodes error -result {no simulated pole.pole_hz at tt}

test predict-missing-corner {} -body {
    nester::predict::judge {tt ss_cold fs_hot} [predicted] [simulated]
} -returnCodes error -result {no predicted gain_db at fs_hot}

test predict-missing-predicted {} -body {
    set predicted [predicted]
    dict unset predicted ss_cold iq_a
    nester::predict::judge {tt ss_cold} $predicted [simulated]
} -returnCodes error -result {no predicted iq_a at ss_cold}

test predict-garbled-figure {} -body {
    misses_with tt openloop ugf_hz 3.4e6x
} -returnCodes error -result {'3.4e6x' is not a number}

test predict-negative-frequency {} -body {
    misses_with tt openloop ugf_hz -3.4e6
} -returnCodes error -result {simulated figure -3.4e6 is not positive}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc command_in {folder sizing json} {
    file delete -force $folder
    file mkdir $folder/build/size $folder/build/sim $folder/signoff
    file copy signoff/hnmc_opamp.limits.toml $folder/signoff/
    nester::util::write_file $folder/build/size/hnmc_opamp.tcl $sizing
    if {$json ne ""} { nester::util::write_file $folder/build/sim/hnmc_opamp.json $json }
    set saved [pwd]
    cd $folder
    try {
        nester::cmd_predict hnmc_opamp
    } finally {
        cd $saved
    }
}

test predict-command-no-simulation {} -body {
    command_in $out/nosim "design hnmc_opamp predicted {tt {gain_db 1}}" ""
} -returnCodes error -result {simulation build/sim/hnmc_opamp.json is missing (run make simulate)}

test predict-command-garbled-json {} -body {
    command_in $out/garbled "design hnmc_opamp predicted {tt {gain_db 1}}" "\{\"corners\": \{"
} -returnCodes error -match glob -result {build/sim/hnmc_opamp.json is not JSON: *}

test predict-command-no-prediction {} -body {
    command_in $out/nopredict "design hnmc_opamp" "\{\"corners\": \{\}\}"
} -returnCodes error -result {build/size/hnmc_opamp.tcl holds no predictions}

test predict-command-corner-missing {} -body {
    command_in $out/corner "design hnmc_opamp predicted {tt {gain_db 1}}" "\{\"corners\": \{\}\}"
} -returnCodes error -result {no simulated openloop.gain_db at tt}

# ---------------------------------------------------------------------------
# Figures of a sign-off run
# ---------------------------------------------------------------------------

# A run folder for two corners: every row measured on the layout, the pole
# bench's log and the trim command's log at each corner
proc signoff_run {folder args} {
    set options [dict merge {-netlist layout -skip {} -log midband_db} $args]
    file delete -force $folder
    file mkdir $folder/spec
    nester::util::write_file $folder/report.json {{"verdict": "PASS", "checks": {"spec": {"items": []}}}}
    set lines {row,where,value,unit,netlist}
    foreach {row values} {dc_gain {120 112} ugf {5.0e6 3.2e6} phase_margin {62 66} pole {48e6 35e6}} {
        foreach corner {tt ss_hot} value $values {
            if {"$row/$corner" in [dict get $options -skip]} continue
            lappend lines "$row,$corner,$value,-,[dict get $options -netlist]"
        }
    }
    lappend lines {offset,"tt, 3sigma of 30 samples",-6.7,mV,layout}
    nester::util::write_file $folder/spec/values.csv [join $lines \n]\n
    foreach corner {tt ss_hot} {
        file mkdir $folder/spec/pole/$corner $folder/spec/trim/$corner
        nester::util::write_file $folder/spec/pole/$corner/run.log \
            "pole_hz             =  4.8e+07\n[dict get $options -log]          =  3.95e+00\n"
        nester::util::write_file $folder/spec/trim/$corner/command.log "iq_untrimmed_ua = 58.5\n"
    }
    return $folder
}

test predict-signoff-figures {} -body {
    set figures [nester::predict::signoff_figures [signoff_run $out/run] {tt ss_hot}]
    list [dict get $figures ss_hot openloop ugf_hz] [dict get $figures tt loop phase_margin_deg] \
        [dict get $figures tt pole midband_db] [dict get $figures ss_hot op iq_a]
} -result {3.2e6 62 3.95 5.85e-5}

test predict-signoff-corner-missing {} -body {
    nester::predict::signoff_figures [signoff_run $out/run -skip pole/ss_hot] {tt ss_hot}
} -returnCodes error -result {the sign-off run has no pole at ss_hot}

test predict-signoff-row-missing {} -body {
    nester::predict::signoff_figures [signoff_run $out/run -skip {ugf/tt ugf/ss_hot}] {tt ss_hot}
} -returnCodes error -result {the sign-off run has no row ugf}

test predict-signoff-schematic {} -body {
    nester::predict::signoff_figures [signoff_run $out/run -netlist schematic] {tt ss_hot}
} -returnCodes error -result {the sign-off run measured dc_gain at tt on the schematic, not the layout}

test predict-signoff-log-figure-missing {} -body {
    nester::predict::signoff_figures [signoff_run $out/run -log midband] {tt ss_hot}
} -returnCodes error -match glob -result {*/spec/pole/tt/run.log prints no midband_db}

test predict-signoff-no-report {} -body {
    set folder [signoff_run $out/run]
    file delete $folder/report.json
    nester::predict::signoff_figures $folder {tt}
} -returnCodes error -match glob -result {*/report.json is missing (run make signoff)}

test predict-signoff-garbled-csv {} -body {
    nester::predict::values_csv "row,where,value,unit,netlist\ndc_gain;tt;120"
} -returnCodes error -result {values.csv: cannot read 'dc_gain;tt;120'}

test predict-signoff-no-header {} -body {
    nester::predict::values_csv "dc_gain,tt,120,dB,layout"
} -returnCodes error -result {values.csv begins with 'dc_gain,tt,120,dB,layout', not its header}

# A figure just past the tolerance, read from the run, misses: 30 % above
# 48 MHz measured is 62.4 MHz
test predict-signoff-just-past {} -body {
    set measured [nester::predict::signoff_figures [signoff_run $out/run] {tt ss_hot}]
    set predicted {}
    foreach corner {tt ss_hot} {
        dict set predicted $corner [dict create \
            gain_db [dict get $measured $corner openloop gain_db] \
            ugf_hz [dict get $measured $corner openloop ugf_hz] \
            phase_margin_deg [dict get $measured $corner loop phase_margin_deg] \
            pole_hz [expr {1.3 * [dict get $measured $corner pole pole_hz]}] \
            midband_db 3.95 iq_a 5.85e-05]
    }
    dict set predicted tt pole_hz 62.3e6
    set inside [lindex [nester::predict::judge {tt} $predicted $measured] 1]
    dict set predicted tt pole_hz 62.5e6
    set past [lindex [nester::predict::judge {tt} $predicted $measured] 1]
    list $inside $past
} -result {{} {{pole_hz at tt}}}

cleanupTests
