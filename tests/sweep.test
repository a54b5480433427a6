# ---------------------------------------------------------------------------
# sweep.test    sizing of nearby specifications
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-sweep]
file delete -force $out
file mkdir $out
set spec [nester::util::read_dict designs/hnmc_opamp/spec.tcl]

proc sweep_file {name text} {
    set path [file join $::out $name.tcl]
    nester::util::write_file $path $text
    return $path
}

# ---------------------------------------------------------------------------
# Sweep file
# ---------------------------------------------------------------------------

test sweep-reads-design-file {} -body {
    set specs [nester::sweep::read designs/hnmc_opamp/sweep.tcl $spec]
    list [expr {[dict size $specs] >= 11}] [dict get $specs load_1n expect] \
        [dict get $specs ugf_2m changes]
} -result {1 refused {dimensioning.ugf 2.0e6}}

test sweep-section-key {} -body {
    set changed [nester::sweep::apply_changes $spec {dimensioning.ugf 3e6 load_c 5e-12} here]
    list [dict get $changed dimensioning ugf] [dict get $changed load_c] \
        [dict get $changed dimensioning factor_7]
} -result {3e6 5e-12 4.0}

test sweep-missing-file {} -body {
    nester::sweep::read [file join $out absent.tcl] $spec
} -returnCodes error -match glob -result {missing file *absent.tcl}

test sweep-garbled-file {} -body {
    nester::sweep::read [sweep_file garbled "specs \{ load_5p \{changes"] $spec
} -returnCodes error -match glob -result {*garbled.tcl is not a dict}

test sweep-no-specs {} -body {
    nester::sweep::read [sweep_file nospecs "loads {}"] $spec
} -returnCodes error -match glob -result {*nospecs.tcl has no specs}

test sweep-unknown-key {} -body {
    nester::sweep::read [sweep_file unknown "specs {a {changes {} expected refused}}"] $spec
} -returnCodes error -match glob -result {*unknown.tcl: a has an unknown key expected}

test sweep-no-changes {} -body {
    nester::sweep::read [sweep_file nochanges "specs {a {expect sized}}"] $spec
} -returnCodes error -match glob -result {*nochanges.tcl: a has no changes}

test sweep-change-of-nothing {} -body {
    nester::sweep::read [sweep_file nothing "specs {a {changes {dimensioning.nokit_ugf 3e6}}}"] $spec
} -returnCodes error -match glob -result {*nothing.tcl: a: the spec has no dimensioning.nokit_ugf}

test sweep-change-not-a-number {} -body {
    nester::sweep::read [sweep_file word "specs {a {changes {load_c 5pF}}}"] $spec
} -returnCodes error -match glob -result {*word.tcl: a: load_c '5pF' is not a number}

test sweep-bad-expectation {} -body {
    nester::sweep::read [sweep_file expect "specs {a {changes {} expect maybe}}"] $spec
} -returnCodes error -match glob -result {*expect.tcl: a expects 'maybe', not one of sized refused}

test sweep-bad-name {} -body {
    nester::sweep::read [sweep_file name "specs {{a b} {changes {}}}"] $spec
} -returnCodes error -match glob -result {*name.tcl: 'a b' is not a specification name}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

test sweep-refusal-read {} -body {
    list [nester::sweep::refusal "bin/laz-nester size hnmc_opamp\nlaz-nester size: refused: the trim reach misses\nmake: *** Error 1"] \
        [nester::sweep::refusal "laz-nester size: M1: the finger fit stops"]
} -result {{the trim reach misses} {}}

# Two transistors, one MIM array of two units and one resistor:
# 2 * 3 * 0.5 + 1 * 2 * 1 + 2 * 10 * 10 + 1 * 2 = 3 + 2 + 200 + 2 = 207 um2
test sweep-device-area-by-hand {} -body {
    nester::sweep::device_area {
        M1 {model sg13_lv_nmos units 2 w 3 l 0.5}
        M2 {model sg13_lv_pmos units 1 w 2 l 1}
        C1 {model cap_cmim units 2 w 10 l 10}
        R1 {model rppd w 1 l 2}
    }
} -result 207.0

proc sized {args} {
    return [dict merge {status sized reason {} ugf_predicted 5.16e6 ugf_simulated 5.0e6
        pm_predicted 71.2 pm_simulated 69.2 idd_ua 302 margin_6 1.0 area_um2 12655 misses {}} $args]
}

test sweep-lines {} -body {
    list [nester::sweep::line load_10p [sized]] \
        [nester::sweep::line load_1n {status refused reason {the trim reach misses}}]
} -result {{load_10p   sized    UGF 5.16 / 5.00 MHz, PM 71.2 / 69.2 deg, IDD 302 uA, devices 12655 um2, margin_6 1.0, predictions hold} {load_1n    refused  the trim reach misses}}

# Either outcome against either expectation, and a sized one that misses
test sweep-failures {} -body {
    set specs {a {changes {} expect refused} b {changes {} expect sized} c {changes {}} d {changes {} expect refused}}
    set results [dict create a [sized] b {status refused reason x} c [sized misses {{pole_hz at tt}}] \
        d {status refused reason y}]
    nester::sweep::failures $specs $results
} -result {{a is sized, not refused} {b is refused, not sized} {c misses its predictions: pole_hz at tt}}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# A load of 1 nF is refused, which the design's sweep file expects
test sweep-1nf-refused {} -body {
    nester::cmd_sweep hnmc_opamp -only load_1n
    lindex [split [string trim [nester::util::read_file build/sweep/hnmc_opamp.txt]] \n] 0
} -match glob -result {load_1n    refused  *}

# The same specification expected sized fails the sweep
test sweep-1nf-expected-sized {} -body {
    nester::cmd_sweep hnmc_opamp -file tests/cases/sweep_1n_sized.tcl
} -returnCodes error -result {sweep: load_1n is refused, not sized}

test sweep-only-unknown {} -body {
    nester::cmd_sweep hnmc_opamp -only nokit_spec
} -returnCodes error -result {the sweep has no specification nokit_spec}

cleanupTests
