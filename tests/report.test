# ---------------------------------------------------------------------------
# report.test    hand-analysis report sections and inputs
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-report]
file delete -force $out
file mkdir $out

# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

test report-region-edges {} -body {
    lmap gmid {25 20 19.99 10 9.99 5} { nester::report::region $gmid }
} -result {weak weak moderate moderate strong strong}

# gm 10 uS over 1 uS is 20 dB; the output stage's 1 mS into 1 uS and the
# 10 kOhm load (101 uS) is 19.91 dB
test report-stage-gain-by-hand {} -body {
    set network {gm40 10e-6 go1 1e-6 gm240 10e-6 go2a 1e-6 gm250 10e-6 go2b 1e-6
        gm300 10e-6 go3p 1e-6 gm310 10e-6 go3n 1e-6 gm400 0.5e-3 gm410 0.5e-3 go4 1e-6}
    set lines [nester::report::stages $network 10e3]
    list [lindex $lines 12] [lindex $lines end]
} -result {{     - 20.0} {     - 19.9}}

test report-trim-missing-key {} -body {
    nester::report::trim {corners {tt {untrimmed_ua 60 code 3 trimmed_ua 61}}}
} -returnCodes error -result {trim results at tt have no error_pct}

test report-trim-missing-corner {} -body {
    nester::report::trim {corners {tt {untrimmed_ua 60 code 3 trimmed_ua 61 error_pct 1}}}
} -returnCodes error -result {trim results have no corner ss_hot}

test report-trim-garbled {} -body {
    set corners {}
    foreach corner {tt ss_hot ss_cold ff_cold sf_cold fs_hot} {
        dict set corners $corner {untrimmed_ua 60 code 3 trimmed_ua 61x error_pct 1}
    }
    nester::report::trim [dict create corners $corners]
} -returnCodes error -result {'61x' is not a number}

test report-mismatch-missing-term {} -body {
    nester::report::mismatch {sense_nmos 0.05 total 0.06}
} -returnCodes error -result {mismatch budget has no sense_pmos}

test report-prediction-missing {} -body {
    nester::report::predictions {tt {ugf_hz 1e6}} {tt {openloop {ugf_hz 1e6}}}
} -returnCodes error -result {no predicted ugf_hz at ss_hot}

# The extracted table of one corner gives a table of that corner alone
test report-predictions-of-given-corners {} -body {
    set table "corner   figure            predicted    extracted     error  verdict\n"
    foreach {figure want got error} {gain_db 119.7 120.5 -0.81 ugf_hz 5.274e+06 5.039e+06 {+4.7 %}
            phase_margin_deg 65.33 62.44 +2.89 pole_hz 4.591e+07 4.859e+07 {-5.5 %}
            midband_db 4.735 3.953 +0.78 iq_a 5.985e-05 5.855e-05 {+2.2 %}} {
        append table [format "%-8s %-17s %12s %12s %9s  %s\n" tt $figure $want $got $error pass]
    }
    lassign [nester::predict::read_table $table] corners moved measured
    set lines [nester::report::predictions $moved $measured $corners]
    list [lsearch -inline -glob $lines "*Figure*"] [lsearch -inline -glob $lines "*5.27 / 5.04*"] \
        [llength [lsearch -all -glob $lines "*ss_hot*"]]
} -result {{   * - Figure} {     - 5.27 / 5.04} 0}

proc simulated_op {exempt margins} {
    set corners {}
    foreach corner {tt ss_hot ss_cold ff_cold sf_cold fs_hot} {
        dict set corners $corner op [dict create worst_device M1 worst_margin_v 0.0701 \
            exempt $exempt margins_v $margins]
    }
    return $corners
}

test report-margins-exempt-apart {} -body {
    set lines [nester::report::margins [simulated_op {M9 diode M3 diode M611 switch} \
        {M1 0.0701 M3 0.0372 M9 0.1 M611 -0.41}]]
    lmap index {10 17 24 31} { lindex $lines $index }
} -result {{   * - Least of the held devices} {   * - M3 (diode)} {   * - M9 (diode)} {   * - M611 (switch)}}

test report-margins-figures {} -body {
    set lines [nester::report::margins [simulated_op {M3 diode} {M1 0.0701 M3 0.0314}]]
    list [lindex $lines 11] [lindex $lines 18]
} -result {{     - 70.1 (M1)} {     - 31.4}}

test report-margins-missing-corner {} -body {
    nester::report::margins [dict remove [simulated_op {} {M1 0.07}] ff_cold]
} -returnCodes error -result {no operating-point margins at ff_cold}

test report-margins-exempt-without-figure {} -body {
    nester::report::margins [simulated_op {M3 diode} {M1 0.07}]
} -returnCodes error -result {no margin of M3 at tt}

test report-capacitors-drawn {} -body {
    set lines [nester::report::capacitors {devices {
        CM3 {model cap_cmim units 4 w 17.5 l 17.5 c 1.849e-12 c_target 1.85e-12 deviation_pct -0.06 array miller}
        CX  {model cap_cmim units 1 w 10.0 l 10.0 c 1.6e-13}
    }}]
    lrange $lines 10 16
} -result {{   * - CM3} {     - miller} {     - 4} {     - 17.5 x 17.5} {     - 1.8500} {     - 1.8490} {     - -0.06}}

test report-capacitors-missing-key {} -body {
    nester::report::capacitors {devices {CM3 {model cap_cmim units 4 w 17.5 l 17.5 c 1.849e-12 array miller}}}
} -returnCodes error -result {capacitor CM3 has no c_target}

test report-capacitors-none {} -body {
    nester::report::capacitors {devices {CX {model cap_cmim units 1 w 10.0 l 10.0 c 1.6e-13}}}
} -returnCodes error -result {no capacitor is drawn in an array}

# ---------------------------------------------------------------------------
# Class-AB loop gain
# ---------------------------------------------------------------------------

# A residue of 1 % of a whole disturbance needs T = 99, 39.91 dB; 2 % of
# half of it needs T = 24, 27.60 dB
test report-loop-gain-by-hand {} -body {
    lmap budget {{disturbance 1.0 share 0.01} {disturbance 0.5 share 0.02}} {
        set needed [nester::report::loop_gain_min $budget]
        format "%.2f %.2f" [dict get $needed loop] [dict get $needed db]
    }
} -result {{99.00 39.91} {24.00 27.60}}

test report-loop-gain-share-too-large {} -body {
    nester::report::loop_gain_min {disturbance 0.5 share 0.5}
} -returnCodes error -result {class-AB loop budget: the share is not below the disturbance}

test report-loop-gain-missing {} -body {
    nester::report::loop_gain_min {disturbance 1.0}
} -returnCodes error -result {class-AB loop budget has no share}

test report-loop-gain-garbled {} -body {
    nester::report::loop_gain_min {disturbance 1.0 share 1%}
} -returnCodes error -result {class-AB loop budget: share '1%' is not a positive fraction}

# A fixed leg of 5 units and unit steps: 1/16 at code 3, 1/10 at code 0
test report-half-step-by-hand {} -body {
    set cell {devices {
        M600 {model sg13_lv_nmos role trim d vref units 5}
        M603 {model sg13_lv_nmos role trim d t3 units 4}
        M601 {model sg13_lv_nmos role trim d t1 units 1}
        M602 {model sg13_lv_nmos role trim d t2 units 2}
        M3   {model sg13_lv_nmos role bias d ibias units 4}}}
    list [nester::report::half_step $cell 3] [nester::report::half_step $cell 0]
} -result {0.0625 0.1}

test report-half-step-no-fixed-leg {} -body {
    nester::report::half_step {devices {M601 {model sg13_lv_nmos role trim d t1 units 1}}} 3
} -returnCodes error -result {the device table has no fixed and switched trim legs}

# The own row in the sign-off configuration is the report's least loop
# gain, rounded up to a whole decibel
test report-loop-gain-row {} -body {
    set budget [dict get [nester::util::read_dict designs/hnmc_opamp/spec.tcl] classab_loop]
    set needed [dict get [nester::report::loop_gain_min $budget] db]
    set row [lsearch -inline -index 1 [lmap row [nester::util::tables signoff/hnmc_opamp.toml spec] {
        list [dict get $row name] [dict get $row name] \
            [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    }] classab_loop_gain]
    expr {[lindex $row 2] == ceil($needed)}
} -result 1

test report-row-max-missing {} -body {
    nester::report::row_max signoff/hnmc_opamp.limits.toml nokit_row
} -returnCodes error -result {signoff/hnmc_opamp.limits.toml has no row nokit_row}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc report_in {case files} {
    global out
    set folder [file join $out $case]
    file mkdir [file join $folder build size] [file join $folder build sim] [file join $folder build trim]
    nester::util::write_file [file join $folder build size hnmc_opamp.tcl] "design hnmc_opamp\n"
    dict for {path text} $files { nester::util::write_file [file join $folder $path] $text }
    set saved [pwd]
    cd $folder
    try {
        nester::cmd_report hnmc_opamp -out [file join $folder report.rst]
    } finally {
        cd $saved
    }
}

test report-without-simulation {} -body {
    report_in nosim {build/trim/hnmc_opamp.json {{"corners": {}}}}
} -returnCodes error -result {build/sim/hnmc_opamp.json is missing (run make simulate)}

test report-without-trim {} -body {
    report_in notrim {build/sim/hnmc_opamp.json {{"corners": {}}}}
} -returnCodes error -result {build/trim/hnmc_opamp.json is missing (run make trim)}

test report-garbled-simulation {} -body {
    report_in garbled {build/sim/hnmc_opamp.json "\{\"corners\"" build/trim/hnmc_opamp.json {{}}}
} -returnCodes error -match glob -result {build/sim/hnmc_opamp.json is not JSON: *}

test report-writes-nothing-on-error {} -body {
    catch {report_in partial {build/sim/hnmc_opamp.json {{"corners": {}}} build/trim/hnmc_opamp.json {{}}}}
    file exists [file join $out partial report.rst]
} -result 0

cleanupTests
