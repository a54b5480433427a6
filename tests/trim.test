# ---------------------------------------------------------------------------
# trim.test    idle-current trim, its picks, decks and bench
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester
if {[info commands ::nester::cmd_trim] eq ""} { source [file join $root lib nester trim.tcl] }

set out [file join $root build test-trim]
file delete -force $out
file mkdir $out
set cases [file join $root tests cases]
set limits [file join $root signoff hnmc_opamp.limits.toml]
set tt {name tt process tt vdd 1.20 temp 27}

# The bench's environment, put back after each use
proc with_signoff {values body} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $values
    try {
        uplevel 1 $body
    } finally {
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        array set ::env $saved
    }
}

# A sign-off header of the typical corner, with mismatch or without
proc signoff_header {path seed mismatch} {
    set lines [list "* tt"]
    foreach line [nester::simulate::header $::tt] {
        if {$mismatch} { set line [regsub {^(\.lib \S+ \S+)$} $line {\1_mismatch}] }
        lappend lines $line
    }
    lappend lines ".option seed=$seed"
    nester::util::write_file $path [join $lines \n]\n
    return $path
}

proc bench_env {dir header seed} {
    return [list SIGNOFF_HEADER $header SIGNOFF_DIR $dir SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 \
        SIGNOFF_SEED $seed SIGNOFF_CORNER tt SIGNOFF_PROCESS tt]
}

proc json_file {path} {
    package require json
    return [json::json2dict [nester::util::read_file $path]]
}

# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

test trim-pick-nearest {} -body {
    nester::trim::pick {30 38 46 54 62 70 78 86} 59
} -result {code 4 reach inside}

test trim-pick-tie-lower-either-order {} -body {
    list [dict get [nester::trim::pick {40 48 56 64 72 80 88 96} 60] code] \
        [dict get [nester::trim::pick {96 88 80 72 64 56 48 40} 60] code] \
        [dict get [nester::trim::pick {40 48 64 56 72 80 88 96} 60] code]
} -result {2 4 2}

test trim-pick-just-outside-both-ends {} -body {
    set estimates {30 38 46 54 62 70 78 86}
    list [nester::trim::pick $estimates 29.7] [nester::trim::pick $estimates 30.3] \
        [nester::trim::pick $estimates 86.9] [nester::trim::pick $estimates 85.1]
} -result {{code 0 reach below} {code 0 reach inside} {code 7 reach above} {code 7 reach inside}}

test trim-slope-least-squares {} -body {
    list [nester::trim::slope {1 3 5 7}] [nester::trim::slope {2 2 2}] [nester::trim::slope {0 1 0 1}]
} -result {2.0 0.0 0.2}

test trim-estimate-scales-reference {} -body {
    set reference {idd {100 110 120 130} iq {40 50 60 70}}
    set die {idd {150 161 172 183} iq {1 1 1 1}}
    lassign [nester::trim::estimate $die $reference] ratio estimates
    list [format %.3f $ratio] [lmap value $estimates { format %.1f $value }]
} -result {1.100 {44.0 55.0 66.0 77.0}}

test trim-estimate-flat-reference {} -body {
    nester::trim::estimate {idd {1 2 3} iq {1 2 3}} {idd {5 5 5} iq {1 2 3}}
} -returnCodes error -result {the typical die's supply current does not rise with the code}

test trim-result-scores-die-only {} -body {
    set reference {idd {100 110 120 130 140 150 160 170} iq {40 48 56 64 72 80 88 96}}
    set die {idd {300 310 320 330 340 350 360 370} iq {30 38 46 54 62 70 78 86}}
    set result [nester::trim::result $die $reference 60]
    list [dict get $result code] [format %.2f [dict get $result error_pct]] \
        [format %.2f [dict get $result error_untrimmed_pct]]
} -result {2 -23.33 -10.00}

# ---------------------------------------------------------------------------
# Readings and inputs
# ---------------------------------------------------------------------------

proc values {witness} {
    set values {}
    for {set code 0} {$code < 8} {incr code} {
        dict set values idd_$code [expr {1e-4 + $code * 1e-5}]
        dict set values iq_$code [expr {4e-5 + $code * 8e-6}]
        dict set values witness_$code [lindex $witness $code]
    }
    return $values
}

test trim-readings-witness-held {} -body {
    dict get [nester::trim::readings [values [lrepeat 8 2.906e-06]]] witness
} -result [lrepeat 8 2.906e-06]

# A spread of 1e-4 of the witness current is numerical, just past it another die
test trim-readings-witness-spread-limit {} -body {
    set inside [nester::trim::readings [values [list 1.0e-05 {*}[lrepeat 6 1.00005e-05] 1.0001e-05]]]
    set inside_reversed [nester::trim::readings [values [list 1.0001e-05 {*}[lrepeat 6 1.00005e-05] 1.0e-05]]]
    set past [catch {nester::trim::readings [values [list 1.0e-05 {*}[lrepeat 6 1.00005e-05] 1.00011e-05]]}]
    set past_reversed [catch {nester::trim::readings [values [list 1.00011e-05 {*}[lrepeat 6 1.00005e-05] 1.0e-05]]}]
    list [llength [dict get $inside witness]] [llength [dict get $inside_reversed witness]] $past $past_reversed
} -result {8 8 1 1}

test trim-readings-witness-not-positive {} -body {
    nester::trim::readings [values [lrepeat 8 0]]
} -returnCodes error -match glob -result {witness current is not positive (0, 0, *)}

test trim-readings-witness-moved {} -body {
    nester::trim::readings [values {2.518e-06 2.663e-06 2.529e-06 2.5e-06 2.5e-06 2.5e-06 2.5e-06 2.5e-06}]
} -returnCodes error -match glob -result {witness current changed between codes (2.518e-06, 2.663e-06, *), so the codes saw different dies}

test trim-readings-missing-code {} -body {
    nester::trim::readings [dict remove [values [lrepeat 8 1e-6]] iq_6]
} -returnCodes error -result {iq_6 missing from output}

test trim-typical-header {} -body {
    nester::trim::typical {{* ss_hot} {.lib /k/cornerMOSlv.lib mos_ss_mismatch} {.lib /k/cornerMOShv.lib mos_ss}
        {.lib /k/cornerRES.lib res_wcs} {.LIB /k/cornerCAP.lib cap_bcs_mismatch}
        {.lib /k/cornerHBT.lib hbt_wcs} {.lib /k/cornerDIO.lib dio_ss} {.option seed=4} {.temp 125}}
} -result {{* ss_hot} {.lib /k/cornerMOSlv.lib mos_tt} {.lib /k/cornerMOShv.lib mos_tt} {.lib /k/cornerRES.lib res_typ} {.lib /k/cornerCAP.lib cap_typ} {.lib /k/cornerHBT.lib hbt_typ} {.lib /k/cornerDIO.lib dio_tt} {.option seed=4} {.temp 125}}

test trim-typical-header-unknown-section {} -body {
    nester::trim::typical {{.lib /k/nokit.lib slow}}
} -returnCodes error -result {cannot make a typical header from '.lib /k/nokit.lib slow'}

test trim-output-fingers-summed-decoys-left-out {} -body {
    nester::trim::output_devices [nester::util::read_file $cases/trim_standin_fingers.spice] trim_standin
} -result {XM400A XM400B}

# Extraction writes the source first at times
test trim-output-source-first {} -body {
    set text [string map {"XM400B out    gp     vdd" "XM400B vdd    gp     out"} \
        [nester::util::read_file $cases/trim_standin_fingers.spice]]
    nester::trim::output_devices $text trim_standin
} -result {XM400A XM400B}

test trim-output-none {} -body {
    set text [string map {"XM400  out    gp" "XM400  out    gq"} [nester::util::read_file $cases/trim_standin.spice]]
    nester::trim::output_devices $text trim_standin
} -returnCodes error -result {no PMOS of trim_standin has drain out, gate gp and source vdd}

test trim-output-not-instance {} -body {
    set text [string map {"XM400 " "M400 "} [nester::util::read_file $cases/trim_standin.spice]]
    nester::trim::output_devices $text trim_standin
} -returnCodes error -result {output device M400 of trim_standin is not a subcircuit instance, so its current cannot be probed}

test trim-deck-one-run-no-reset {} -body {
    set settings [dict get [nester::util::read_dict $cases/trim_standin_size.tcl] benches]
    set deck [nester::trim::deck trim_standin [nester::simulate::header $tt] $cases/trim_standin.spice \
        $settings 1.2 17 {XM400A XM400B}]
    set lines [split [string trim $deck] \n]
    list [lindex $lines 1] [llength [lsearch -all -exact $lines op]] \
        [regexp -nocase -line {^\s*(reset|alterparam)\M} $deck] \
        [lsearch -inline -glob $lines {alter vtrim2 *}] [lsearch -inline -glob $lines {let iq_7 *}]
} -result {{.option seed=17} 8 0 {alter vtrim2 dc=0} {let iq_7 = abs(@n.x1.xm400a.nsg13_lv_pmos[ids]) + abs(@n.x1.xm400b.nsg13_lv_pmos[ids])}}

test trim-deck-code-bits {} -body {
    set settings [dict get [nester::util::read_dict $cases/trim_standin_size.tcl] benches]
    set deck [nester::trim::deck trim_standin {} x.spice $settings 1.08 1 XM400]
    set alters [lsearch -all -inline -glob [split $deck \n] {alter *}]
    lrange $alters 15 17
} -result {{alter vtrim0 dc=1.08} {alter vtrim1 dc=0} {alter vtrim2 dc=1.08}}

test trim-command-missing-sizing {} -body {
    file delete -force $out/missing.json
    list [catch {nester::cmd_trim trim_standin -size $out/nokit.tcl -netlist $cases/trim_standin.spice \
        -out $out/missing.json} message] $message [file exists $out/missing.json]
} -match glob -result {1 {sizing */nokit.tcl is missing (run make size)} 0}

test trim-command-missing-netlist {} -body {
    file delete -force $out/missing.json
    list [catch {nester::cmd_trim trim_standin -size $cases/trim_standin_size.tcl \
        -netlist $out/nokit.spice -out $out/missing.json} message] $message [file exists $out/missing.json]
} -match glob -result {1 {netlist */nokit.spice is missing (run make netlist)} 0}

test trim-command-garbled-sizing {} -body {
    nester::cmd_trim trim_standin -size $cases/trim_garbled_size.tcl -netlist $cases/trim_standin.spice \
        -out $out/missing.json
} -returnCodes error -match glob -result {*trim_garbled_size.tcl is not a dict}

test trim-command-no-target {} -body {
    set text [string map {"iq_device   M400" "iq_device   M401"} [nester::util::read_file $cases/trim_standin_size.tcl]]
    nester::util::write_file $out/no_target.tcl $text
    nester::cmd_trim trim_standin -size $out/no_target.tcl -netlist $cases/trim_standin.spice \
        -out $out/missing.json
} -returnCodes error -result {sizing has no idle current of trim_standin M401}

test trim-command-bad-option {} -body {
    nester::cmd_trim trim_standin -corner tt
} -returnCodes error -match glob -result {usage: laz-nester trim trim_standin *}

test trim-bench-outside-signoff {} -body {
    with_signoff {} { nester::cmd_trim trim_standin -bench -size $cases/trim_standin_size.tcl }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test trim-bench-seed-of-header {} -body {
    set header [signoff_header $out/seeded.spice 3 0]
    with_signoff [list SIGNOFF_NETLIST $cases/trim_standin.spice {*}[bench_env $out/seeded $header 4]] {
        nester::trim::bench trim_standin [dict create -size $cases/trim_standin_size.tcl \
            -reference $cases/trim_standin.spice]
    }
    lmap role {die reference} { lindex [split [nester::util::read_file $out/seeded/$role/deck.sp] \n] 1 }
} -result {{.option seed=3} {.option seed=3}}

test trim-bench-no-seed {} -body {
    nester::util::write_file $out/unseeded.spice [join [nester::simulate::header $tt] \n]\n
    set values [dict remove [bench_env $out/unseeded $out/unseeded.spice 1] SIGNOFF_SEED]
    with_signoff [list SIGNOFF_NETLIST $cases/trim_standin.spice {*}$values] {
        nester::trim::bench trim_standin [dict create -size $cases/trim_standin_size.tcl \
            -reference $cases/trim_standin.spice]
    }
} -returnCodes error -result {no seed: SIGNOFF_HEADER sets none and SIGNOFF_SEED is not set}

# ---------------------------------------------------------------------------
# Stand-in runs
# ---------------------------------------------------------------------------

# The stand-in's supply current is its output PMOS plus 10 kOhm across the
# supply, so the pin current less the PMOS current is VDD / 10 kOhm
test trim-standin-supply-by-hand {} -body {
    nester::cmd_trim trim_standin -size $cases/trim_standin_size.tcl -netlist $cases/trim_standin.spice \
        -limits $limits -out $out/standin.json
    set report [json_file $out/standin.json]
    set rest {}
    foreach corner {tt ss_hot ff_cold} vdd {1.2 1.08 1.32} {
        set entry [dict get $report corners $corner]
        set worst 0
        foreach idd [dict get $entry idd_ua] iq [dict get $entry iq_ua] {
            set worst [expr {max($worst, abs($idd - $iq - 100 * $vdd))}]
        }
        lappend rest [expr {$worst < 0.01}]
    }
    set entry [dict get $report corners tt]
    list $rest [dict get $entry code] [format %.3f [dict get $entry ratio]] \
        [expr {abs([dict get $entry trimmed_ua] - [lindex [dict get $entry iq_ua] 4]) < 1e-9}] \
        [dict get $report middle_code] [lsort [dict keys [dict get $report corners]]]
} -result {{1 1 1} 4 1.000 1 3 {ff_cold fs_hot sf_cold ss_cold ss_hot tt}}

test trim-standin-fingers-summed {} -body {
    set settings [dict get [nester::util::read_dict $cases/trim_standin_size.tcl] benches]
    set header [nester::simulate::header $tt]
    set single [nester::trim::run_folder $out/single [nester::trim::deck trim_standin $header \
        $cases/trim_standin.spice $settings 1.2 1 XM400]]
    set fingers [nester::trim::run_folder $out/fingers [nester::trim::deck trim_standin $header \
        $cases/trim_standin_fingers.spice $settings 1.2 1 {XM400A XM400B}]]
    lmap one [dict get $single iq] two [dict get $fingers iq] { expr {abs($two / $one - 2) < 1e-5} }
} -result {1 1 1 1 1 1 1 1}

test trim-standin-failed-op-command {} -body {
    file delete -force $out/failed.json
    list [catch {nester::cmd_trim trim_standin -size $cases/trim_standin_size.tcl \
        -netlist $cases/trim_standin_failop.spice -limits $limits -out $out/failed.json} message] \
        [string match "*idd_5 missing from output*" $message] [file exists $out/failed.json]
} -result {1 1 0}

test trim-standin-failed-op-bench {} -body {
    set header [signoff_header $out/failed_header.spice 1 0]
    with_signoff [list SIGNOFF_NETLIST $cases/trim_standin_failop.spice {*}[bench_env $out/failed $header 1]] {
        nester::cmd_trim trim_standin -bench -size $cases/trim_standin_size.tcl \
            -netlist $cases/trim_standin.spice
    }
} -returnCodes error -match glob -result {trim run in */failed/die failed: *idd_5 missing from output*}

# A die whose supply current ignores the code stays at the middle code and
# is judged by its idle current there
test trim-standin-flat-die-bench {} -body {
    set header [signoff_header $out/flat_header.spice 1 0]
    with_signoff [list SIGNOFF_NETLIST $cases/trim_standin_flat.spice {*}[bench_env $out/flat $header 1]] {
        set figures [nester::trim::bench trim_standin [dict create -size $cases/trim_standin_size.tcl \
            -reference $cases/trim_standin.spice]]
    }
    list [dict get $figures code] \
        [expr {[dict get $figures iq_ua] == [dict get $figures iq_untrimmed_ua]}]
} -output "trim: the die's supply current does not rise with the code, so the code stays at the middle code\n" \
    -result {3 1}

# ---------------------------------------------------------------------------
# The amplifier
# ---------------------------------------------------------------------------

nester::cmd_size hnmc_opamp -out $out/size.tcl
nester::cmd_schematic hnmc_opamp -size $out/size.tcl -out $out/xschem
file mkdir $out/home/.xschem
set saved [pwd]
cd $out/xschem
exec env HOME=$out/home xschem -n -s -q -x \
    --rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl {set top_is_subckt 1; set undo_type memory} -o $out -N hnmc_opamp.spice hnmc_opamp.sch
cd $saved
# The benches read the flat view of the hierarchical netlist
nester::util::write_file $out/hnmc_opamp.flat.spice \
    [nester::netlist::flat_of [nester::util::read_file $out/hnmc_opamp.spice] hnmc_opamp $out/hnmc_opamp.spice]
set netlist $out/hnmc_opamp.flat.spice
set sizing [nester::util::read_dict $out/size.tcl]
set target_ua [expr {1e6 * [nester::trim::target $sizing hnmc_opamp]}]

# Bias mirrors from ibias and the selector tail 10 % wider, so every branch
# outside the output stage and the reference legs runs 10 % high
proc high_die {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(XM4|XM6|XM170|XM190|XM330|XM530) .* w=([0-9.]+)u} $line -> name width]} {
            set line [regsub {w=[0-9.]+u} $line "w=[format %.4f [expr {1.1 * $width}]]u"]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test trim-corners-within-row {} -body {
    nester::cmd_trim hnmc_opamp -size $out/size.tcl -netlist $netlist -limits $limits -out $out/nominal.json
    set report [json_file $out/nominal.json]
    set worst 0
    set untrimmed 0
    dict for {corner entry} [dict get $report corners] {
        set worst [expr {max($worst, abs([dict get $entry error_pct]))}]
        set untrimmed [expr {max($untrimmed, abs([dict get $entry error_untrimmed_pct]))}]
        puts [format "trim %-8s code %d untrimmed %+5.1f %% trimmed %+5.1f %%" $corner \
            [dict get $entry code] [dict get $entry error_untrimmed_pct] [dict get $entry error_pct]]
    }
    list [expr {$worst <= 15}] [expr {$untrimmed > 15}] [dict get $report middle_code] \
        [expr {abs([dict get $report target_ua] - $target_ua) < 1e-9}]
} -result {1 1 3 1}

# A second simulation of the picked code, the operating-point deck of the
# simulate step, must give the same output current
test trim-against-op-deck {} -body {
    set entry [dict get [json_file $out/nominal.json] corners tt]
    set code [dict get $entry code]
    set settings [dict replace [dict get $sizing benches] trim $code]
    set op [nester::simulate::op_deck hnmc_opamp [dict get $sizing cells hnmc_opamp] $netlist $settings 0]
    set values [nester::spice::run test-trim-op [nester::simulate::at_corner $op $tt] -expect id_m400]
    set second [expr {1e6 * [dict get $values id_m400]}]
    puts [format "trim tt code %d: %.3f uA in the trim deck, %.3f uA in the op deck" $code \
        [dict get $entry trimmed_ua] $second]
    expr {abs([dict get $entry trimmed_ua] / $second - 1) < 0.002}
} -result 1

test trim-high-die-within-row {} -body {
    nester::util::write_file $out/high.spice [high_die [nester::util::read_file $netlist]]
    nester::cmd_trim hnmc_opamp -size $out/size.tcl -netlist $out/high.spice -reference $netlist \
        -limits $limits -out $out/high.json
    set high [json_file $out/high.json]
    set nominal [json_file $out/nominal.json]
    set worst 0
    dict for {corner entry} [dict get $high corners] {
        set worst [expr {max($worst, abs([dict get $entry error_pct]))}]
    }
    set extra [expr {[lindex [dict get $high corners tt idd_ua] 3] - [lindex [dict get $nominal corners tt idd_ua] 3]}]
    puts [format "trim high die: %.1f uA more supply current at tt, worst trimmed error %.1f %%" $extra $worst]
    list [expr {$extra > 15}] [expr {$worst <= 15}]
} -result {1 1}

test trim-mismatch-witness-held {} -body {
    set figures {}
    foreach seed {7 8} {
        set header [signoff_header $out/mismatch_$seed.spice $seed 1]
        with_signoff [list SIGNOFF_NETLIST $netlist {*}[bench_env $out/mismatch_$seed $header $seed]] {
            nester::trim::bench hnmc_opamp [dict create -size $out/size.tcl -reference $netlist]
        }
        set log [nester::util::read_file $out/mismatch_$seed/die/run.log]
        lappend figures [nester::trim::readings [nester::spice::parse_log $log [nester::trim::printed]]]
    }
    lassign $figures first second
    list [llength [lsort -unique [dict get $first witness]]] [llength [dict get $first witness]] \
        [expr {[lindex [dict get $first witness] 0] != [lindex [dict get $second witness] 0]}] \
        [expr {[lindex [dict get $first iq] 3] != [lindex [dict get $second iq] 3]}]
} -result {1 8 1 1}

test trim-mismatch-repeat-identical {} -body {
    set header [signoff_header $out/repeat.spice 11 1]
    set runs {}
    foreach run {first second} {
        with_signoff [list SIGNOFF_NETLIST $netlist {*}[bench_env $out/repeat_$run $header 11]] {
            lappend runs [nester::trim::bench hnmc_opamp [dict create -size $out/size.tcl -reference $netlist]]
        }
    }
    lassign $runs first second
    set lines [lmap run {first second} {
        lsearch -all -inline -regexp [split [nester::util::read_file $out/repeat_$run/die/run.log] \n] {^(idd|iq|witness)_}
    }]
    list [expr {$first eq $second}] [expr {[lindex $lines 0] eq [lindex $lines 1]}] [llength [lindex $lines 0]] \
        [lsort [dict keys $first]]
} -result {1 1 24 {code iq_error_pct iq_ua iq_untrimmed_ua}}

# The die of seed 7058 reaches its operating point at code 7 only by source
# stepping, after dynamic and true gmin stepping have failed
test trim-seed-7058-source-stepping {} -body {
    set header [signoff_header $out/seed7058.spice 7058 1]
    with_signoff [list SIGNOFF_NETLIST $netlist {*}[bench_env $out/seed7058 $header 7058]] {
        set figures [nester::trim::bench hnmc_opamp [dict create -size $out/size.tcl -reference $netlist]]
    }
    set log [nester::util::read_file $out/seed7058/die/run.log]
    puts [format "trim seed 7058: code %d, %.2f uA, %.2f %% from target" [dict get $figures code] \
        [dict get $figures iq_ua] [dict get $figures iq_error_pct]]
    list [regexp {True gmin stepping failed\s+Note: Starting source stepping\s+Note: Source stepping completed} $log] \
        [expr {[dict get $figures code] in {0 1 2 3 4 5 6 7}}] \
        [expr {[dict get $figures iq_error_pct] <= 15}]
} -result {1 1 1}

test trim-bench-error-by-hand {} -body {
    set header [signoff_header $out/typical.spice 1 0]
    with_signoff [list SIGNOFF_NETLIST $netlist {*}[bench_env $out/typical $header 1]] {
        set figures [nester::trim::bench hnmc_opamp [dict create -size $out/size.tcl -reference $netlist]]
    }
    set nominal [dict get [json_file $out/nominal.json] corners tt]
    set hand [expr {100 * abs([dict get $figures iq_ua] / $target_ua - 1)}]
    list [dict get $figures code] [expr {[dict get $figures code] == [dict get $nominal code]}] \
        [expr {abs([dict get $figures iq_error_pct] - $hand) < 1e-3}] \
        [expr {abs([dict get $figures iq_ua] / [dict get $nominal trimmed_ua] - 1) < 1e-5}]
} -match glob -result {? 1 1 1}

cleanupTests
