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

proc near {a b tolerance} {
    return [expr {abs($a / double($b) - 1) <= $tolerance}]
}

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

# ---------------------------------------------------------------------------
# Predictions with the wiring of a layout
# ---------------------------------------------------------------------------

test predict-spice-values {} -body {
    lmap text {3 1.5f 2meg 4.7pF 1e-15 10k} { format %.4g [nester::predict::spice_value $text] }
} -result {3 1.5e-15 2e+06 4.7e-12 1e-15 1e+04}

test predict-spice-value-garbled {} -body {
    list [catch {nester::predict::spice_value 1.2x} a] $a [catch {nester::predict::spice_value abc} b] $b
} -result {1 {'1.2x' is not a value} 1 {'abc' is not a value}}

# Every net of the network with one capacitor line or more; the 100 fF
# between n2a and n2b is left out, and C2 counts on both of its nets
proc wired_netlist {args} {
    set lines {
        "* extracted"
        ".subckt amp vdd vss n1 out"
        "X1 n2a n1 vss vss sg13_lv_nmos w=1u l=1u"
        "C0 n1 vss 10f"
        "C1 n2a n2b 100f"
        "C2 n2a out 2e-15"
        "C3 gp gn 1p"
        "C4 fa vss 5f"
        "C5 fb dm 1f"
        ".ends"
    }
    foreach {from to} $args {
        set index [lsearch -glob $lines "$from*"]
        set lines [lreplace $lines $index $index {*}[expr {$to eq "" ? {} : [list $to]}]]
    }
    return [join $lines \n]\n
}

test predict-wiring-by-hand {} -body {
    set wiring [nester::predict::wiring [wired_netlist] amp]
    lmap net {n1 n2a n2b gp gn fa fb dm out} { format %.3g [expr {1e15 * [dict get $wiring $net]}] }
} -result {10 2 0 1e+03 1e+03 5 1 1 2}

test predict-wiring-net-missing {} -body {
    nester::predict::wiring [wired_netlist C5 "C5 fb vss 1f"] amp
} -returnCodes error -result {the netlist of amp has no net dm}

# A hierarchical schematic names dm of the folding cell xfolding_dm after
# extraction; two such names are ambiguous
test predict-wiring-instance-prefix {} -body {
    set text [string map {{fb dm} {fb xfolding_dm}} [wired_netlist]]
    format %.3g [expr {1e15 * [dict get [nester::predict::wiring $text amp] dm]}]
} -result 1

test predict-wiring-instance-prefix-twice {} -body {
    set text [string map {{fb dm 1f} "fb xfolding_dm 1f\nC6 fb xother_dm 1f"} [wired_netlist]]
    nester::predict::wiring $text amp
} -returnCodes error -result {the netlist of amp has no net dm}

test predict-wiring-garbled-capacitor {} -body {
    nester::predict::wiring [wired_netlist C0 "C0 n1 vss ten"] amp
} -returnCodes error -result {capacitor c0: 'ten' is not a capacitance}

test predict-wiring-short-line {} -body {
    nester::predict::wiring [wired_netlist C0 "C0 n1 vss"] amp
} -returnCodes error -result {capacitor line 'C0 n1 vss' is short}

test predict-wiring-no-cell {} -body {
    nester::predict::wiring [wired_netlist] other
} -returnCodes error -result {netlist has no subcircuit other}

proc folded_stage {} {
    return [dict create gm40 55e-6 go1 [expr {55e-6 / 300}] c1 150e-15 \
        gm240 450e-6 gm250 450e-6 go2a 15e-6 go2b 15e-6 c2a 150e-15 c2b 150e-15 \
        gm300 29e-6 gm310 29e-6 go3p 1e-6 go3n 1e-6 cgp 150e-15 cgn 150e-15 \
        gm400 750e-6 gm410 750e-6 go4 10e-6 cout 100e-15 \
        cm1a 1e-12 cm1b 1e-12 cm2a 0.625e-12 cm2b 0.625e-12 cm3 2.5e-12 rl 10e3 cl 10e-12 \
        gm130 50e-6 gm150 50e-6 gm160 35e-6 gm180 35e-6 cfa 80e-15 cfb 80e-15 cdm 60e-15]
}

proc zero_wiring {} {
    set wiring {}
    foreach net {n1 n2a n2b gp gn fa fb dm out} { dict set wiring $net 0.0 }
    return $wiring
}

# With the written figures equal to the bare network's, the moved figures
# are the wired network's, run on its own as a second simulation; a
# written UGF twice the network's stays twice the wired one.
test predict-moved-by-wiring {} -body {
    set stage [folded_stage]
    set wiring [dict merge [zero_wiring] {fa 100e-15 fb 100e-15 dm 60e-15 n2b 300e-15}]
    set wired [nester::predict::with_wiring $stage $wiring]
    set cases [dict create bare $stage wired $wired]
    set network [nester::network::evaluate $cases]
    set poles [nester::network::poles $cases]
    set written [dict merge [dict get $network bare] [dict get $poles bare]]
    set moved [nester::predict::moved_by_wiring test-moved $written $stage $wiring]
    dict set written ugf_hz [expr {2 * [dict get $written ugf_hz]}]
    set doubled [nester::predict::moved_by_wiring test-doubled $written $stage $wiring]
    set wired [dict merge [dict get $network wired] [dict get $poles wired]]
    puts "moved by wiring: phase margin [format %.2f [dict get $network bare phase_margin_deg]] to\
        [format %.2f [dict get $moved phase_margin_deg]] deg, pole\
        [format %.4g [dict get $poles bare pole_hz]] to [format %.4g [dict get $moved pole_hz]] Hz"
    list [near [dict get $moved ugf_hz] [dict get $wired ugf_hz] 1e-6] \
        [expr {abs([dict get $moved phase_margin_deg] - [dict get $wired phase_margin_deg]) < 1e-6}] \
        [near [dict get $moved pole_hz] [dict get $wired pole_hz] 1e-6] \
        [expr {abs([dict get $moved midband_db] - [dict get $wired midband_db]) < 1e-6}] \
        [near [dict get $doubled ugf_hz] [expr {2 * [dict get $wired ugf_hz]}] 1e-6] \
        [expr {[dict get $moved phase_margin_deg] < [dict get $network bare phase_margin_deg] - 2}] \
        [expr {[dict get $moved pole_hz] < [dict get $poles bare pole_hz]}]
} -result {1 1 1 1 1 1 1}

test predict-moved-figure-missing {} -body {
    nester::predict::moved_by_wiring test-missing {gain_db 120} [folded_stage] [zero_wiring]
} -returnCodes error -result {no predicted ugf_hz}

test predict-with-wiring-key-missing {} -body {
    set stage [folded_stage]
    dict unset stage cdm
    nester::predict::with_wiring $stage [zero_wiring]
} -returnCodes error -result {the network has no cdm}

test predict-bench-deck {} -body {
    set text "* bench\nx1 a b amp\n.control\nop\n.endc\n.subckt amp a b\nR1 a b 1k\n.ends\n.end\n"
    set deck [split [nester::predict::bench_deck $text amp 7 /h.spice /n.spice] \n]
    list [lrange $deck 0 3] [lsearch -glob $deck ".subckt*"] [lsearch -glob $deck "R1*"] \
        [lindex [lsearch -all -inline -not -exact $deck {}] end]
} -result {{{* bench} {.option seed=7} {.include /h.spice} {.include /n.spice}} -1 -1 .end}

# A hierarchical bench drops the cells under the amplifier too
test predict-bench-deck-hierarchical {} -body {
    set text "* bench\nx1 a b amp\n.subckt amp a b\nxc a b cell\n.ends\n.subckt cell p m\nR1 p m 1k\n.ends\n.end\n"
    set deck [nester::predict::bench_deck $text amp 7 /h.spice /n.spice]
    list [regexp -all -line {^\.subckt} $deck] [regexp -line {^R1} $deck] [regexp -line {^x1 a b amp$} $deck]
} -result {0 0 1}

test predict-bench-deck-no-design {} -body {
    nester::predict::bench_deck "* bench\n.subckt other a\n.ends\n.end\n" amp 7 h n
} -returnCodes error -result {netlist has no subcircuit amp}

test predict-bench-deck-no-end {} -body {
    nester::predict::bench_deck "* bench\n.subckt amp a b\n.ends\n" amp 7 h n
} -returnCodes error -result {bench netlist has no .end line}

test predict-printed-errors {} -body {
    list [nester::predict::printed_error ugf_hz relative -0.05] \
        [nester::predict::printed_error phase_margin_deg degrees -3.5] \
        [nester::predict::printed_error midband_db db 0.5]
} -result {{ugf_error_pct 5.0} {phase_margin_error_deg 3.5} {midband_error_db 0.5}}

test predict-printed-error-no-unit {} -body {
    nester::predict::printed_error gain relative 0.1
} -returnCodes error -result {figure gain has no unit}

test predict-bench-no-corner {} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env {SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_DIR d}
    try {
        nester::predict::bench hnmc_opamp
    } finally {
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        array set ::env $saved
    }
} -returnCodes error -result {SIGNOFF_CORNER is not set}

# The rows of the sign-off configuration hold the prediction check's own
# tolerances, in % for a relative figure
test predict-rows-hold-tolerances {} -body {
    set rows [nester::util::tables signoff/hnmc_opamp.toml spec]
    set wrong {}
    foreach {figure bench name kind tolerance} $nester::predict::checks {
        if {$figure eq "iq_a"} continue
        lassign [nester::predict::printed_error $figure $kind 0] printed
        set row [lsearch -inline -index 1 [lmap row $rows { list [dict get $row name] [dict get $row figure] $row }] predict.$printed]
        if {$row eq ""} { lappend wrong "$printed has no row"; continue }
        set want [expr {$kind eq "relative" ? 100 * $tolerance : $tolerance}]
        if {[dict get [lindex $row 2] max] != $want} { lappend wrong "[lindex $row 0] max [dict get [lindex $row 2] max], not $want" }
    }
    set wrong
} -result {}

proc predicted_both {} {
    return {
        tt {gain_db 120 ugf_hz 3.5e6 phase_margin_deg 63 pole_hz 50e6 midband_db 6.0 iq_a 60e-6}
        ss_hot {gain_db 125 ugf_hz 3.0e6 phase_margin_deg 66 pole_hz 40e6 midband_db 6.0 iq_a 55e-6}
    }
}

# Predictions of a sign-off run: the predict bench's log at each corner
proc predict_logs {folder args} {
    set options [dict merge {-skip {} -value 4.6e+07} $args]
    foreach corner {tt ss_hot} {
        file mkdir $folder/spec/predict/$corner
        set lines {}
        foreach {figure value} [list gain_db 119.7 ugf_hz 5.27e+06 phase_margin_deg 65.3 \
                pole_hz [dict get $options -value] midband_db 4.74] {
            if {"$figure/$corner" in [dict get $options -skip]} continue
            lappend lines "predicted_$figure = $value" "extracted_$figure = $value"
        }
        nester::util::write_file $folder/spec/predict/$corner/command.log [join $lines \n]\n
    }
    return $folder
}

test predict-signoff-predictions {} -body {
    set folder [predict_logs [signoff_run $out/run]]
    set predicted [nester::predict::signoff_predictions $folder {tt ss_hot} [predicted_both]]
    list [dict get $predicted ss_hot pole_hz] [dict get $predicted tt phase_margin_deg] [dict get $predicted tt iq_a]
} -result {4.6e+07 65.3 60e-6}

test predict-signoff-prediction-missing {} -body {
    set folder [predict_logs [signoff_run $out/run] -skip pole_hz/ss_hot]
    nester::predict::signoff_predictions $folder {tt ss_hot} [predicted_both]
} -returnCodes error -match glob -result {*/spec/predict/ss_hot/command.log prints no predicted_pole_hz}

test predict-signoff-prediction-garbled {} -body {
    set folder [predict_logs [signoff_run $out/run] -value 4.6e+0x7]
    nester::predict::signoff_predictions $folder {tt ss_hot} [predicted_both]
} -returnCodes error -result {predicted_pole_hz at tt is '4.6e+0x7', not a number}

test predict-signoff-prediction-log-missing {} -body {
    set folder [signoff_run $out/run]
    nester::predict::signoff_predictions $folder {tt} [predicted_both]
} -returnCodes error -match glob -result {*/spec/predict/tt/command.log is missing}


# ---------------------------------------------------------------------------
# The table read back
# ---------------------------------------------------------------------------

proc table_text {args} {
    set lines [list [format "%-8s %-17s %12s %12s %9s  %s" corner figure predicted extracted error verdict]]
    foreach {figure want got error} {
        gain_db 119.7 120.5 -0.81 ugf_hz 5.274e+06 5.039e+06 {+4.7 %} phase_margin_deg 65.33 62.44 +2.89
        pole_hz 4.591e+07 4.859e+07 {-5.5 %} midband_db 4.735 3.953 +0.78 iq_a 5.985e-05 5.855e-05 {+2.2 %}
    } {
        lappend lines [format "%-8s %-17s %12s %12s %9s  %s" tt $figure $want $got $error pass]
    }
    foreach {from to} $args {
        set index [lsearch -glob $lines "*$from*"]
        set lines [lreplace $lines $index $index {*}[expr {$to eq "" ? {} : [list $to]}]]
    }
    return [join $lines \n]\n
}

test predict-table-read-back {} -body {
    lassign [nester::predict::read_table [table_text]] corners predicted measured
    list $corners [dict get $predicted tt ugf_hz] [dict get $measured tt loop phase_margin_deg] \
        [dict get $measured tt op iq_a]
} -result {tt 5.274e+06 62.44 5.855e-05}

# The table that the command writes is read back figure for figure
test predict-table-of-command-read-back {} -body {
    set corners {}
    dict for {corner benches} [simulated] {
        set parts {}
        dict for {bench values} $benches {
            lappend parts "\"$bench\": \{[join [lmap {key value} $values { string cat "\"$key\": $value" }] {, }]\}"
        }
        lappend corners "\"$corner\": \{[join $parts {, }]\}"
    }
    rename nester::util::corners saved_corners
    proc nester::util::corners {path} { return {{name tt} {name ss_cold}} }
    try {
        command_in $out/table [list design hnmc_opamp predicted [predicted]] \
            "\{\"corners\": \{[join $corners {, }]\}\}"
    } finally {
        rename nester::util::corners {}
        rename saved_corners nester::util::corners
    }
    lassign [nester::predict::read_table [nester::util::read_file $out/table/build/sim/hnmc_opamp.prediction.txt]] \
        corners predicted measured
    list $corners [dict get $predicted ss_cold pole_hz] [dict get $measured ss_cold pole pole_hz]
} -result {{tt ss_cold} 4e+07 4.1e+07}

test predict-table-garbled-line {} -body {
    nester::predict::read_table [table_text pole_hz "tt       pole_hz  4.591e+07 4.859e+07"]
} -returnCodes error -result {the prediction table has a line it cannot read: 'tt       pole_hz  4.591e+07 4.859e+07'}

test predict-table-figure-missing {} -body {
    nester::predict::read_table [table_text midband_db ""]
} -returnCodes error -result {the prediction table has no midband_db at tt}

test predict-table-no-header {} -body {
    nester::predict::read_table [table_text corner ""]
} -returnCodes error -match glob -result {the prediction table begins with 'tt * gain_db*', not its header}

test predict-table-garbled-value {} -body {
    nester::predict::read_table [table_text gain_db [format "%-8s %-17s %12s %12s %9s  %s" tt gain_db 119.x 120.5 -0.81 pass]]
} -returnCodes error -result {the prediction table gives '119.x' for gain_db at tt}

cleanupTests
