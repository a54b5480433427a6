# ---------------------------------------------------------------------------
# mc.test    Monte Carlo of the offset and the trimmed idle current
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-mc]
file delete -force $out
file mkdir $out
set cases [file join $root tests cases]
set limits [file join $root signoff hnmc_opamp.limits.toml]
set tt {name tt process tt vdd 1.20 temp 27}

proc json_file {path} {
    package require json
    return [json::json2dict [nester::util::read_file $path]]
}

proc near {first second} {
    return [expr {abs($first - $second) <= 1e-9 * max(1.0, abs($second))}]
}

# The figures of a statistics result, to nine significant digits
proc rounded {result} {
    set rounded {}
    dict for {key value} $result { lappend rounded $key [format %.9g $value] }
    return $rounded
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

# mean 5.46 / 5, sigma sqrt(164.28848 / 4); -8.02 is just past the lower
# bound and 7.98 just inside the upper
test mc-statistics-by-hand-either-order {} -body {
    set values {6.0 -8.02 1.5 7.98 -2.0}
    list [rounded [nester::mc::statistics $values {min -8 max 8}]] \
        [rounded [nester::mc::statistics [lreverse $values] {min -8 max 8}]]
} -result [lrepeat 2 {count 5 mean 1.092 sigma 6.40875339 least -8.02 greatest 7.98 outside 1}]

# mean 40.5 / 4, sigma sqrt(105.1877 / 3); 15.01 is just past, 14.99 inside
test mc-statistics-upper-bound-by-hand-either-order {} -body {
    set values {14.99 15.01 3.0 7.5}
    list [rounded [nester::mc::statistics $values {max 15}]] \
        [rounded [nester::mc::statistics [lreverse $values] {max 15}]]
} -result [lrepeat 2 {count 4 mean 10.125 sigma 5.92136527 least 3 greatest 15.01 outside 1}]

test mc-statistics-bounds-inclusive {} -body {
    dict get [nester::mc::statistics {-8 0.5 8} {min -8 max 8}] outside
} -result 0

test mc-statistics-no-bounds-no-count {} -body {
    dict exists [nester::mc::statistics {1 2 4}] outside
} -result 0

test mc-statistics-garbled {} -body {
    nester::mc::statistics {1.0 abc 2.0} {max 15}
} -returnCodes error -result {'abc' is not a number}

test mc-statistics-one-value {} -body {
    nester::mc::statistics {1.0} {max 15}
} -returnCodes error -result {a standard deviation needs two values, not 1}

test mc-summary-sample-without-figure {} -body {
    set samples {
        {seed 1 vos_mv 1.0 iq_error_pct 2.0 iq_ua 60 iq_untrimmed_ua 60}
        {seed 2 iq_error_pct 3.0 iq_ua 61 iq_untrimmed_ua 61}
    }
    nester::mc::summary $samples {vos_mv {row offset min -8 max 8}}
} -returnCodes error -result {sample 2 has no vos_mv}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

proc readings {slope} {
    set values {}
    for {set code 0} {$code < 8} {incr code} {
        dict set values idd_$code [expr {1e-4 + $code * $slope}]
        dict set values iq_$code [expr {4e-5 + $code * 8e-6}]
        dict set values witness_$code 2.5e-6
    }
    return $values
}

set reference [nester::trim::readings [readings 1e-5]]

# The die is the typical die, so the pick is the code of 64 uA, 3 / 61 off
test mc-sample-figures {} -body {
    set sample [nester::mc::sample 4 {vos_mv -1.25} [readings 1e-5] $reference 61e-6]
    list [dict get $sample seed] [dict get $sample vos_mv] [dict get $sample code] \
        [dict get $sample iq_ua] [dict get $sample iq_error_pct]
} -result {4 -1.25 3 64 4.91803}

test mc-sample-offset-missing {} -body {
    nester::mc::sample 4 {} [readings 1e-5] $reference 60e-6
} -returnCodes error -result {sample 4: vos_mv missing from the offset run}

test mc-sample-offset-garbled {} -body {
    nester::mc::sample 4 {vos_mv 1.2.3} [readings 1e-5] $reference 60e-6
} -returnCodes error -result {sample 4: vos_mv is not a number: '1.2.3'}

test mc-sample-trim-code-missing {} -body {
    nester::mc::sample 4 {vos_mv 0.5} [dict remove [readings 1e-5] iq_6] $reference 60e-6
} -returnCodes error -result {sample 4: iq_6 missing from output}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test mc-limits-from-rows {} -body {
    nester::mc::limits $cases/mc_limits.toml
} -result {vos_mv {row offset min -0.5 max 0.5 statistic 3sigma} iq_error_pct {row trimmed_iq_mismatch max 1.0}}

test mc-limits-row-missing {} -body {
    set text [string map {{"offset"} {"offset_dc"}} [nester::util::read_file $cases/mc_limits.toml]]
    nester::util::write_file $out/no_row.toml $text
    nester::mc::limits $out/no_row.toml
} -returnCodes error -match glob -result {*/no_row.toml has no row offset}

test mc-limits-other-figure {} -body {
    set text [string map {offset.vos_mv offset.vos_uv} [nester::util::read_file $cases/mc_limits.toml]]
    nester::util::write_file $out/other_figure.toml $text
    nester::mc::limits $out/other_figure.toml
} -returnCodes error -match glob -result {row offset of */other_figure.toml does not judge offset.vos_mv}

test mc-offset-deck-seed-and-header {} -body {
    set deck [nester::mc::offset_deck "* bench\nv1 a 0 1\n.end\n" [nester::mc::header $tt] 17]
    set lines [split [string trim $deck] \n]
    list [lindex $lines 0] [lindex $lines 1] [lmap line [lrange $lines 2 4] { lindex $line end }] \
        [lindex $lines end]
} -result {{* bench} {.option seed=17} {mos_tt_mismatch res_typ_mismatch cap_typ_mismatch} .end}

# Three sigma of 2.66 mV about 0 lies inside 8 mV, of 2.67 mV past it; the
# mean of -1.32 or +1.32 mV moves one end past with a sigma of 2.23 mV
test mc-three-sigma-edges-both-signs {} -body {
    lmap {mean sigma} {0 2.66 0 2.67 -1.32 2.22 -1.32 2.23 1.32 2.22 1.32 2.23} {
        set three [nester::mc::three_sigma [dict create mean $mean sigma $sigma min -8 max 8]]
        list [format %.2f [dict get $three low]] [format %.2f [dict get $three high]] [dict get $three inside]
    }
} -result {{-7.98 7.98 1} {-8.01 8.01 0} {-7.98 5.34 1} {-8.01 5.37 0} {-5.34 7.98 1} {-5.37 8.01 0}}

test mc-three-sigma-one-bound {} -body {
    list [dict get [nester::mc::three_sigma {mean 10 sigma 1.6 max 15}] inside] \
        [dict get [nester::mc::three_sigma {mean 10 sigma 1.7 max 15}] inside]
} -result {1 0}

test mc-three-sigma-no-sigma {} -body {
    nester::mc::three_sigma {mean 1 min -8 max 8}
} -returnCodes error -result {no sigma to take three sigma about}

test mc-three-sigma-garbled {} -body {
    nester::mc::three_sigma {mean 1 sigma x min -8 max 8}
} -returnCodes error -result {no sigma to take three sigma about}

test mc-three-sigma-no-bounds {} -body {
    nester::mc::three_sigma {mean 1 sigma 1}
} -returnCodes error -result {no bounds to judge three sigma by}

test mc-offset-bench-own-seed {} -body {
    nester::util::write_file $out/seeded.spice "* bench\n.option seed=5\nv1 a 0 1\n.end\n"
    nester::mc::bench $out/seeded.spice
} -returnCodes error -match glob -result {offset bench */seeded.spice sets its own seed, so every sample would draw the same die}

proc refused {name args} {
    global out
    nester::util::write_file $out/$name.json stale
    set status [catch {nester::cmd_mc hnmc_opamp {*}$args -out $out/$name.json} message]
    return [list $status $message [file exists $out/$name.json]]
}

test mc-samples-zero {} -body {
    nester::cmd_mc hnmc_opamp -samples 0 -out $out/zero.json
} -returnCodes error -result {-samples needs a whole number of at least 2, not '0'}

test mc-samples-abc {} -body {
    nester::cmd_mc hnmc_opamp -samples abc -out $out/abc.json
} -returnCodes error -result {-samples needs a whole number of at least 2, not 'abc'}

test mc-samples-one {} -body {
    nester::cmd_mc hnmc_opamp -samples 1 -out $out/one.json
} -returnCodes error -result {-samples needs a whole number of at least 2, not '1'}

test mc-first-seed-zero {} -body {
    nester::cmd_mc hnmc_opamp -samples 2 -first 0 -out $out/zero.json
} -returnCodes error -result {-first needs a whole number of at least 1, not '0'}

test mc-first-seed-garbled {} -body {
    nester::cmd_mc hnmc_opamp -samples 2 -first 7a -out $out/abc.json
} -returnCodes error -result {-first needs a whole number of at least 1, not '7a'}

test mc-missing-sizing {} -body {
    refused nosize -samples 3 -size $out/nokit.tcl
} -match glob -result {1 {sizing */nokit.tcl is missing (run make size)} 0}

test mc-bad-option {} -body {
    nester::cmd_mc hnmc_opamp -seeds 3
} -returnCodes error -match glob -result {usage: laz-nester mc hnmc_opamp *}

# ---------------------------------------------------------------------------
# The amplifier
# ---------------------------------------------------------------------------

nester::cmd_size hnmc_opamp -out $out/size.tcl
nester::cmd_schematic hnmc_opamp -size $out/size.tcl -out $out/xschem
file mkdir $out/home/.xschem
set saved [pwd]
cd $out/xschem
foreach {cell top} {hnmc_opamp 1 tb_offset 0} {
    exec env HOME=$out/home xschem -n -s -q -x \
        --rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl "set top_is_subckt $top; set undo_type memory" -o $out -N $cell.spice $cell.sch
}
cd $saved
# The benches read the flat view of the hierarchical netlist
nester::util::write_file $out/hnmc_opamp.flat.spice \
    [nester::netlist::flat_of [nester::util::read_file $out/hnmc_opamp.spice] hnmc_opamp $out/hnmc_opamp.spice]
set netlist $out/hnmc_opamp.flat.spice
set inputs [list -size $out/size.tcl -netlist $netlist -offset $out/tb_offset.spice]

test mc-missing-netlist {} -body {
    refused nonetlist -samples 3 -size $out/size.tcl -netlist $out/nokit.spice
} -match glob -result {1 {netlist */nokit.spice is missing (run make netlist)} 0}

test mc-missing-offset-bench {} -body {
    refused nobench -samples 3 -size $out/size.tcl -netlist $netlist -offset $out/nokit.spice
} -match glob -result {1 {offset bench */nokit.spice is missing (run make netlist)} 0}

test mc-failed-offset-runs {} -body {
    refused garbled -samples 2 -size $out/size.tcl -netlist $netlist \
        -offset $cases/mc_offset_garbled.spice
} -match glob -result {1 {2 of 5 runs failed*vos_mv is not a number: 'abc'*} 0}

test mc-repeat-identical {} -body {
    set runs {}
    foreach run {first second} {
        nester::cmd_mc hnmc_opamp -samples 3 {*}$inputs -limits $cases/mc_limits.toml -out $out/$run.json
        lappend runs [json_file $out/$run.json]
    }
    lassign $runs first second
    list [expr {[dict get $first samples] eq [dict get $second samples]}] \
        [expr {[dict get $first figures] eq [dict get $second figures]}] \
        [lmap sample [dict get $first samples] { dict get $sample seed }]
} -match glob -output {*hnmc_opamp at tt, 3 mismatch samples (seeds 1 to 3)*} -result {1 1 {1 2 3}}

# Seeds 2 and 3 drawn from a first seed of 2 are the dies of seeds 2 and 3
# of the run from seed 1
test mc-first-seed-same-dies {} -body {
    nester::cmd_mc hnmc_opamp -samples 2 -first 2 {*}$inputs -limits $cases/mc_limits.toml \
        -out $out/later.json
    set later [json_file $out/later.json]
    set earlier [lrange [dict get [json_file $out/first.json] samples] 1 2]
    list [dict get $later first_seed] [dict get $later last_seed] \
        [lmap sample [dict get $later samples] { dict get $sample seed }] \
        [expr {[dict get $later samples] eq $earlier}]
} -match glob -output {*2 mismatch samples (seeds 2 to 3)*vos_mv three sigma about the mean:*the row offset (-0.5 to 0.5)*} \
    -result {2 3 {2 3} 1}

test mc-seeds-differ {} -body {
    set samples [dict get [json_file $out/first.json] samples]
    list [llength [lsort -unique -real [lmap sample $samples { dict get $sample vos_mv }]]] \
        [llength [lsort -unique -real [lmap sample $samples { dict get $sample iq_untrimmed_ua }]]]
} -result {3 3}

# The bounds of mc_limits.toml are counted again here, from the samples
test mc-report-against-samples {} -body {
    set report [json_file $out/first.json]
    set samples [dict get $report samples]
    set checks {}
    foreach {figure low high} {vos_mv -0.5 0.5 iq_error_pct {} 1.0} {
        set values [lmap sample $samples { dict get $sample $figure }]
        set outside 0
        foreach value $values {
            if {($low ne "" && $value < $low) || $value > $high} { incr outside }
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / 3.0}]
        set entry [dict get $report figures $figure]
        lappend checks [expr {$outside == [dict get $entry outside]}] \
            [expr {abs([dict get $entry mean] - $mean) <= 1e-5 * max(1.0, abs($mean))}] \
            [near [dict get $entry least] [tcl::mathfunc::min {*}$values]] \
            [near [dict get $entry greatest] [tcl::mathfunc::max {*}$values]]
    }
    list $checks [dict get $report count] [dict get $report corner]
} -result {{1 1 1 1 1 1 1 1} 3 tt}

# Only the row whose statistic is 3sigma gets three sigma about its mean
test mc-three-sigma-by-row {} -body {
    set figures [dict get [json_file $out/first.json] figures]
    set vos [dict get $figures vos_mv]
    list [dict get $vos statistic] \
        [expr {abs([dict get $vos three_sigma low] - ([dict get $vos mean] - 3 * [dict get $vos sigma])) < 1e-5}] \
        [dict exists $figures iq_error_pct three_sigma] [dict exists $figures iq_error_pct statistic]
} -result {3sigma 1 0 0}

# The sign-off bench on the same netlist, with the command's mismatch header
# and seed in a header file, must read the same die
test mc-trim-as-signoff-bench {} -body {
    set header [list "* tt sample 2" {*}[nester::mc::header $tt] ".option seed=2"]
    nester::util::write_file $out/bench_header.spice [join $header \n]\n
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $out/bench_header.spice SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $out/bench SIGNOFF_VDD 1.2]
    try {
        set figures [nester::trim::bench hnmc_opamp [dict create -size $out/size.tcl -reference $netlist]]
    } finally {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} { unset ::env($name) }
        array set ::env $saved
    }
    set sample [lindex [dict get [json_file $out/first.json] samples] 1]
    lmap key {code iq_error_pct iq_ua iq_untrimmed_ua} {
        expr {[dict get $figures $key] == [dict get $sample $key]}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

test options-defaults-values-and-flags {} -body {
    list [nester::util::options {} {-out a -size b} usage -bench] \
        [nester::util::options {-size c -bench} {-out a -size b} usage -bench]
} -result {{-out a -size b -bench 0} {-out a -size c -bench 1}}

test options-unknown-key {} -body {
    nester::util::options {-sizes c} {-out a -size b} "usage: x"
} -returnCodes error -result {usage: x}

test options-missing-value {} -body {
    nester::util::options {-size} {-out a -size b} "usage: x"
} -returnCodes error -result {usage: x}

test options-flag-is-no-key {} -body {
    nester::util::options {-bench 1} {-out a} "usage: x" -bench
} -returnCodes error -result {usage: x}

test mc-summary-text-names-commit {} -body {
    nester::mc::summary_text {{hnmc_opamp at tt} {trim codes: 3 on 2}} "abc1234 with local changes"
} -result "# written by laz-nester mc at commit abc1234 with local changes\nhnmc_opamp at tt\ntrim codes: 3 on 2\n"

test mc-commit-of-checkout {} -body {
    regexp {^[0-9a-f]{7}( with local changes)?$} [nester::mc::commit]
} -result 1

cleanupTests
