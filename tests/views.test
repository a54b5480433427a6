# ---------------------------------------------------------------------------
# views.test    behavioural model, its check and the datasheet
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-views]
set cases [file join $root tests cases views]
file delete -force $out
file mkdir $out

proc near {a b tolerance} {
    return [expr {abs($a / double($b) - 1) <= $tolerance}]
}

# Figures of one corner, near those of hnmc_opamp at tt
proc figures {} {
    return {gain_db 100.0 ugf_hz 4e6 phase_margin_deg 60.0 idd_ua 250.0 low_v 0.008 high_v 0.012}
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# The three-pole loop at the UGF, worked out from the parameters
test views-parameters-by-hand {} -body {
    set p [nester::views::parameters [figures] 5e-6]
    set f 4e6
    set magnitude [expr {[dict get $p a0] / sqrt(1 + pow($f / [dict get $p fp1], 2))
        / sqrt(1 + pow($f / [dict get $p fp2], 2)) / sqrt(1 + pow($f / [dict get $p fp3], 2))}]
    set phase [expr {180 / acos(-1) * (atan($f / [dict get $p fp1]) + atan($f / [dict get $p fp2])
        + atan($f / [dict get $p fp3]))}]
    list [near $magnitude 1 1e-6] [near [expr {180 - $phase}] 60 1e-6] \
        [near [dict get $p a0] 1e5 1e-9] [near [dict get $p fp3] 4e7 1e-9] \
        [near [dict get $p iq] 245e-6 1e-9] [dict get $p dlow] [dict get $p dhigh]
} -result {1 1 1 1 1 0.008 0.012}

test views-parameters-margin-too-high {} -body {
    nester::views::parameters [dict replace [figures] phase_margin_deg 85] 5e-6
} -returnCodes error -match glob -result {phase margin 85* leaves no room*}

test views-parameters-missing-figure {} -body {
    nester::views::parameters [dict remove [figures] ugf_hz] 5e-6
} -returnCodes error -result {no figure ugf_hz}

test views-parameters-garbled-figure {} -body {
    nester::views::parameters [dict replace [figures] gain_db 1OO] 5e-6
} -returnCodes error -result {gain_db is '1OO', not a number}

test views-parameters-current-under-reference {} -body {
    nester::views::parameters [dict replace [figures] idd_ua 4.0] 5e-6
} -returnCodes error -match glob -result {supply current 4.0 uA is not above*}

# ---------------------------------------------------------------------------
# Model against a second simulation
# ---------------------------------------------------------------------------

proc case_model {name parameters} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    nester::util::write_file [file join $dir hnmc_opamp.va] [nester::views::model_text hnmc_opamp $parameters case]
    nester::views::compile [file join $dir hnmc_opamp.va] [file join $dir hnmc_opamp.osdi]
    return $dir
}

proc case_deck {dir deck card} {
    global cases
    set text [string map [list @OSDI@ [file join $dir hnmc_opamp.osdi]] \
        [nester::util::read_file [file join $cases $deck]]]
    return [join [linsert [split $text \n] 1 $card] \n]
}

# The model written for the figures, run by ngspice, gives them back
test views-model-second-simulation {} -body {
    set p [nester::views::parameters [figures] 5e-6]
    set dir [case_model second $p]
    set card [lindex [split [nester::views::cards_text hnmc_opamp [list case $p] case] \n] end-1]
    set results [nester::spice::run views-model-second [case_deck $dir model_ac.sp $card] \
        -expect {gain_db ugf_hz phase_margin_deg idd_ua low_v high_v}]
    list [near [dict get $results gain_db] 100 0.001] [near [dict get $results ugf_hz] 4e6 0.01] \
        [expr {abs([dict get $results phase_margin_deg] - 60) < 0.5}] \
        [near [dict get $results idd_ua] 250 0.001] \
        [expr {abs([dict get $results low_v] - 0.008) < 0.001}] \
        [expr {abs([dict get $results high_v] - 0.012) < 0.001}]
} -result {1 1 1 1 1 1}

# A model with its second pole halved keeps its UGF within 20 % but loses
# more than 8 degrees of phase margin, which the phase row catches
test views-halved-second-pole-caught {} -body {
    set p [nester::views::parameters [figures] 5e-6]
    set dir [case_model halved $p]
    dict set p fp2 [expr {[dict get $p fp2] / 2}]
    set card [lindex [split [nester::views::cards_text hnmc_opamp [list case $p] case] \n] end-1]
    set results [nester::spice::run views-model-halved [case_deck $dir model_ac.sp $card] \
        -expect {gain_db ugf_hz phase_margin_deg}]
    list [lindex [nester::views::compare ugf_hz [dict get $results ugf_hz] 4e6] 1] \
        [lindex [nester::views::compare phase_margin_deg [dict get $results phase_margin_deg] 60] 1]
} -result {1 0}

test views-offset-both-signs-at-follower {} -body {
    set p [nester::views::parameters [figures] 5e-6]
    set dir [case_model follower $p]
    set seen {}
    foreach {name vos} {plus 1e-3 minus -1e-3} {
        set card [nester::views::offset_card [nester::views::cards_text hnmc_opamp [list case $p] case] \
            hnmc_opamp_case hnmc_opamp_case $vos]
        set results [nester::spice::run views-follower-$name [case_deck $dir follower.sp $card] -expect vos_mv]
        lappend seen [format %.3f [dict get $results vos_mv]]
    }
    set seen
} -result {1.000 -1.000}

test views-compile-broken-model {} -body {
    nester::views::compile [file join $cases broken.va] [file join $out broken.osdi]
} -returnCodes error -match glob -result {openvaf could not compile*}

test views-compile-missing-model {} -body {
    nester::views::compile [file join $cases missing.va] [file join $out missing.osdi]
} -returnCodes error -match glob -result {model * is missing}

test views-compile-without-openvaf {} -body {
    set path $::env(PATH)
    set ::env(PATH) ""
    try {
        nester::views::compile [file join $cases broken.va] [file join $out none.osdi]
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -result {openvaf is not on PATH}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Just inside and just past each tolerance, the model above and below
test views-compare-ratios {} -body {
    set verdicts {}
    foreach figure {ugf_hz idd_ua} {
        foreach ratio {1.199 1.201 0.801 0.799} {
            lappend verdicts [lindex [nester::views::compare $figure [expr {300 * $ratio}] 300] 1]
        }
    }
    set verdicts
} -result {1 0 1 0 1 0 1 0}

test views-compare-gain-in-volts-per-volt {} -body {
    set verdicts {}
    foreach ratio {1.199 1.201 0.801 0.799} {
        lappend verdicts [lindex [nester::views::compare gain_db [expr {100 + 20 * log10($ratio)}] 100] 1]
    }
    lappend verdicts [format %.1f [lindex [nester::views::compare gain_db 106.0206 100] 0]]
} -result {1 0 1 0 100.0}

test views-compare-phase-margin {} -body {
    lmap model {67.99 68.01 52.01 51.99} { lindex [nester::views::compare phase_margin_deg $model 60] 1 }
} -result {1 0 1 0}

test views-compare-swing-distances {} -body {
    set verdicts {}
    foreach figure {low_v high_v} {
        foreach model {0.0499 0.0501 0.0101 0.0099} {
            lappend verdicts [lindex [nester::views::compare $figure $model 0.030] 1]
        }
    }
    lappend verdicts [format %.1f [lindex [nester::views::compare low_v 0.0301 0.010] 0]]
} -result {1 0 1 0 1 0 1 0 20.1}

test views-compare-offset {} -body {
    lmap {set seen} {1 1.099 1 1.101 1 0.901 1 0.899 -1 -1.101 -1 1.0} {
        lindex [nester::views::compare_offset $set $seen] 1
    }
} -result {1 0 1 0 0 0}

test views-compare-garbled {} -body {
    nester::views::compare ugf_hz 4e6 n/a
} -returnCodes error -result {extracted ugf_hz is 'n/a', not a number}

test views-compare-unknown-figure {} -body {
    nester::views::compare slew_v_us 1 1
} -returnCodes error -result {no check of figure slew_v_us}

# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

test views-worst-least-either-order {} -body {
    set row {name ugf min 2e6}
    set entries {{tt 5e6} {ss_hot 3.2e6} {ff_cold 7.8e6}}
    list [lindex [nester::views::worst $row $entries] 0] [lindex [nester::views::worst $row [lreverse $entries]] 0]
} -result {ss_hot ss_hot}

test views-worst-greatest-either-order {} -body {
    set row {name settling max 400}
    set entries {{tt 317} {ff_cold 428} {ss_hot 385}}
    list [lindex [nester::views::worst $row $entries] 0] [lindex [nester::views::worst $row [lreverse $entries]] 0]
} -result {ff_cold ff_cold}

test views-worst-both-bounds-either-order {} -body {
    set row {name offset min -8 max 8}
    set entries {{low -6.67} {high 3.77}}
    list [lrange [nester::views::worst $row $entries] 0 1] [lrange [nester::views::worst $row [lreverse $entries]] 0 1]
} -result {{low -6.67} {low -6.67}}

test views-worst-missed-row {} -body {
    format %.2f [lindex [nester::views::worst {name psrr_vdd min 60} {{tt 49.3} {ss_hot 45.3}}] 2]
} -result {-14.70}

test views-worst-no-bounds {} -body {
    nester::views::worst {name pole} {{tt 1}}
} -returnCodes error -result {row pole has neither min nor max}

test views-worst-no-value {} -body {
    nester::views::worst {name ugf min 2e6} {}
} -returnCodes error -result {row ugf has no value}

test views-worst-garbled {} -body {
    nester::views::worst {name ugf min 2e6} {{tt 5e6} {ss_hot fast}}
} -returnCodes error -result {ugf at ss_hot is 'fast', not a number}

# ---------------------------------------------------------------------------
# Files of the run
# ---------------------------------------------------------------------------

test views-curve-rounded-columns {} -body {
    set path [file join $out curve.txt]
    nester::util::write_file $path " 1.0e-02  1.23202538e+02  1.0e-02 -1.68732313e-01\n 2.0e-02  1.22926734e+02  2.0e-02 -1.71976484e-01\n"
    nester::views::curve $path {0 1 3}
} -result "0.01 123.2 -0.16873\n0.02 122.93 -0.17198\n"

test views-curve-thinned-keeps-last {} -body {
    set path [file join $out long.txt]
    set rows {}
    for {set index 0} {$index < 10} {incr index} { lappend rows "$index.0 [expr {2 * $index}].0" }
    nester::util::write_file $path [join $rows \n]\n
    list [nester::views::curve $path {0 1} 4] [nester::views::curve $path {0 1} 5]
} -result [list "0 0\n3 6\n6 12\n9 18\n" "0 0\n2 4\n4 8\n6 12\n8 16\n9 18\n"]

test views-curve-garbled {} -body {
    set path [file join $out garbled.txt]
    nester::util::write_file $path " 1.0e-02  1.2e+02\n 2.0e-02  nan\n"
    nester::views::curve $path {0 1}
} -returnCodes error -match glob -result {*cannot read ' 2.0e-02  nan'}

test views-curve-one-point {} -body {
    set path [file join $out short.txt]
    nester::util::write_file $path " 1.0e-02  1.2e+02\n"
    nester::views::curve $path {0 1}
} -returnCodes error -match glob -result {*has fewer than two points}

test views-printed-missing-name {} -body {
    set path [file join $out printed.log]
    nester::util::write_file $path "code = 3\niq_ua = 58.5\n"
    nester::views::printed $path {code iq_ua iq_error_pct}
} -returnCodes error -match glob -result {*iq_error_pct missing from output}

proc model_log {run corner gain} {
    nester::util::write_file [file join $run spec model $corner command.log] [join [list \
        "extracted_gain_db = $gain" "extracted_ugf_hz = 4e+06" "extracted_phase_margin_deg = 60" \
        "extracted_idd_ua = 250" "extracted_low_v = 0.008" "extracted_high_v = 0.012"] \n]\n
}

test views-same-netlist-holds {} -body {
    set run [file join $out run-same]
    model_log $run tt 100
    model_log $run ss_hot 90
    nester::views::same_netlist $run [dict create tt [figures] ss_hot [dict replace [figures] gain_db 90.0]]
} -result {}

test views-same-netlist-differs-either-way {} -body {
    set run [file join $out run-differs]
    set messages {}
    foreach gain {100.01 99.99} {
        model_log $run tt $gain
        catch {nester::views::same_netlist $run [dict create tt [figures]]} message
        lappend messages $message
    }
    set messages
} -result {{the model bench read gain_db = 100.01 at tt, where sign-off read 100.0} {the model bench read gain_db = 99.99 at tt, where sign-off read 100.0}}

test views-same-netlist-missing-log {} -body {
    nester::views::same_netlist [file join $out run-none] [dict create tt [figures]]
} -returnCodes error -match glob -result {*command.log is missing}

proc words {pins} {
    return [dict create title "demo" summary "A demo." pins $pins conditions "Load words." \
        trim "Code words."]
}

proc pin_words {names} {
    return [concat {*}[lmap pin $names { list $pin input words }]]
}

proc bare_run {} {
    set run [file join $::out run-bare]
    nester::util::write_file [file join $run spec values.csv] "row,where,value,unit,netlist\n"
    return $run
}

test views-datasheet-pin-without-words {} -body {
    set pins [pin_words {vdd vss inp inn out ibias trim0 trim1}]
    nester::views::datasheet hnmc_opamp [words $pins] [bare_run] {} 0 {} {} {} "" {1 1}
} -returnCodes error -result {the datasheet's words have no pin trim2}

test views-datasheet-words-of-unknown-pin {} -body {
    set pins [pin_words {vdd vss inp inn out ibias trim0 trim1 trim2 enable}]
    nester::views::datasheet hnmc_opamp [words $pins] [bare_run] {} 0 {} {} {} "" {1 1}
} -returnCodes error -result {pin enable of the datasheet's words is not a pin of the model}

test views-datasheet-without-conditions {} -body {
    set pins [pin_words {vdd vss inp inn out ibias trim0 trim1 trim2}]
    nester::views::datasheet hnmc_opamp [dict remove [words $pins] conditions] [bare_run] \
        {} 0 {} {} {} "" {1 1}
} -returnCodes error -result {the datasheet's words have no conditions}

test views-datasheet-without-trim-words {} -body {
    set pins [pin_words {vdd vss inp inn out ibias trim0 trim1 trim2}]
    nester::views::datasheet hnmc_opamp [dict remove [words $pins] trim] [bare_run] \
        {} 0 {} {} {} "" {1 1}
} -returnCodes error -result {the datasheet's words have no trim}

test views-printed-garbled-value {} -body {
    set path [file join $out garbled.log]
    nester::util::write_file $path "code = 3\niq_ua = 5x.8\n"
    nester::views::printed $path {code iq_ua}
} -returnCodes error -match glob -result {*iq_ua is not a number: '5x.8'}

test views-names-follow-design {} -body {
    set p [nester::views::parameters [figures] 5e-6]
    list [regexp -line {^module demo_amp_va\(} [nester::views::model_text demo_amp $p case]] \
        [regexp -line {^\.model demo_amp_tt demo_amp_va a0=} [nester::views::cards_text demo_amp [list tt $p] case]] \
        [lindex [split [nester::views::wrapper demo_amp demo_amp_tt] \n] 0]
} -result {1 1 {.subckt demo_amp vdd vss inp inn out ibias trim0 trim1 trim2}}

test views-offset-card-missing {} -body {
    nester::views::offset_card ".model hnmc_opamp_tt hnmc_opamp_va a0=1\n" hnmc_opamp_ss_hot x 1e-3
} -returnCodes error -result {no model card hnmc_opamp_ss_hot}

test views-lef-without-size {} -body {
    set path [file join $out nosize.lef]
    nester::util::write_file $path "MACRO hnmc_opamp\n  CLASS BLOCK ;\nEND hnmc_opamp\n"
    nester::views::lef_size $path
} -returnCodes error -match glob -result {*has no SIZE line}

test views-grid-short-row {} -body {
    nester::views::grid {A B} {{1 2} {3}}
} -returnCodes error -result {table row '3' has not 2 cells}

test views-quantities {} -body {
    list [nester::views::quantity 5.04e6 Hz] [nester::views::quantity 0.0069 V] \
        [nester::views::quantity 302.23 uA] [nester::views::quantity 39674.9 um2]
} -result {{5.04 MHz} {6.9 mV} {302.2 uA} {39675 um2}}

test views-bench-without-signoff {} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        nester::views::bench hnmc_opamp
    } finally {
        array set ::env $saved
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test views-signoff-settings-absolute-paths {} -body {
    set saved [array get ::env SIGNOFF_*]
    try {
        array set ::env {SIGNOFF_DIR run/tt SIGNOFF_CORNER tt}
        set settings [nester::util::signoff_settings {DIR CORNER}]
        list [expr {[dict get $settings DIR] eq [file normalize run/tt]}] [dict get $settings CORNER]
    } finally {
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        array set ::env $saved
    }
} -result {1 tt}

test views-signoff-settings-empty {} -body {
    set saved [array get ::env SIGNOFF_*]
    try {
        array set ::env {SIGNOFF_DIR run/tt SIGNOFF_CORNER {}}
        nester::util::signoff_settings {DIR CORNER}
    } finally {
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        array set ::env $saved
    }
} -returnCodes error -result {SIGNOFF_CORNER is not set}

cleanupTests
