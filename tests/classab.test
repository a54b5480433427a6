# ---------------------------------------------------------------------------
# classab.test    class-AB loop bench, netlist opening and summary
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out [file join $root build test-classab]
file delete -force $out
file mkdir $out

# tables of the locked corners, built only when missing
nester::gmid::ensure [nester::gmid::corner_tables signoff/hnmc_opamp.limits.toml]

proc small {} {
    return {* small
.subckt amp vdd vss inp inn out ibias trim0 trim1 trim2
XM510 ds vsp cs5 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM520 ds vsn cs5 vss sg13_lv_nmos w=1u
+ l=1u ng=1 m=1
XM500 dr vref cs5 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM503 ds ds vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM513 dr dr vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM504 n2a ds vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XM530 cs5 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XR1 vdd vsp vss rppd w=1u l=10u m=1 b=0
.ends
}
}

# ---------------------------------------------------------------------------
# Opening the loop
# ---------------------------------------------------------------------------

test classab-opened-drains {} -body {
    lassign [nester::classab::opened [small] amp {ds dr} cs5] text tail
    set lines [split $text \n]
    list $tail \
        [lsearch -inline -glob $lines {XM510 *}] [lsearch -inline -glob $lines {XM520 *}] \
        [lsearch -inline -glob $lines {XM500 *}] [lsearch -inline -glob $lines {XM503 *}] \
        [lsearch -inline -glob $lines {XM504 *}] [lsearch -all -inline -glob $lines {v_*}]
} -result {XM530 {XM510 ds_sel vsp cs5 vss sg13_lv_nmos w=1u l=1u ng=1 m=1} {XM520 ds_sel vsn cs5 vss sg13_lv_nmos w=1u l=1u ng=1 m=1} {XM500 dr_sel vref cs5 vss sg13_lv_nmos w=1u l=1u ng=1 m=1} {XM503 ds ds vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1} {XM504 n2a ds vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1} {{v_ds ds_sel ds 0} {v_dr dr_sel dr 0}}}

test classab-opened-probes-inside {} -body {
    lassign [nester::classab::opened [small] amp {ds dr} cs5] text tail
    set lines [split [string trim $text] \n]
    expr {[lsearch $lines {v_dr dr_sel dr 0}] < [lsearch -regexp $lines {^\.ends}]}
} -result 1

test classab-opened-no-feed {} -body {
    nester::classab::opened [small] amp {ds dq} cs5
} -returnCodes error -result {no device of amp feeds dq, so the class-AB loop cannot be opened there}

test classab-opened-no-cell {} -body {
    nester::classab::opened [small] nokit_amp {ds dr} cs5
} -returnCodes error -result {netlist has no subcircuit nokit_amp}

test classab-opened-no-ends {} -body {
    nester::classab::opened [string map {.ends {}} [small]] amp {ds dr} cs5
} -returnCodes error -result {subcircuit amp has no .ends}

test classab-opened-two-tails {} -body {
    set text [string map [list ".ends" "XM531 cs5 ibias vss vss sg13_lv_nmos w=1u l=2u\n.ends"] [small]]
    nester::classab::opened $text amp {ds dr} cs5
} -returnCodes error -result {amp has 2 NMOS devices from cs5 to vss, not one tail}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

test classab-summary-worst-either-order {} -body {
    set a [nester::classab::summary {pm_idle 70 xo_idle 1e7 tail_idle 300 pm_source 55 xo_source 2e7
        tail_source 300 pm_sink 60 xo_sink 3e7 tail_sink 301}]
    set b [nester::classab::summary {pm_idle 70 xo_idle 1e7 tail_idle 300 pm_source 60 xo_source 2e7
        tail_source 300 pm_sink 55 xo_sink 3e7 tail_sink 301}]
    list [dict get $a classab_pm_deg] [dict get $a classab_crossover_hz] [dict get $a classab_worst] \
        [dict get $b classab_pm_deg] [dict get $b classab_crossover_hz] [dict get $b classab_worst] \
        [dict get $a selector_tail_margin_mv]
} -result {55 2e7 source 55 3e7 sink 300}

test classab-summary-missing {} -body {
    nester::classab::summary {pm_idle 70 xo_idle 1e7 tail_idle 300 pm_source 55 xo_source 2e7}
} -returnCodes error -match glob -result {*pm_sink*}

test classab-command-outside-signoff {} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        nester::cmd_classab hnmc_opamp
    } finally {
        array set ::env $saved
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

# ---------------------------------------------------------------------------
# Against a second simulation
# ---------------------------------------------------------------------------

# The amplifier of the sizing, at tt. The second bench opens the loop at the
# correction mirrors' gates instead and drives them in antiphase through
# 0 V sources in series (voltage injection). The gates stay on the driven
# side, and the PMOS diodes feed them at a far lower impedance.
nester::cmd_size hnmc_opamp -out $out/size.tcl
nester::cmd_schematic hnmc_opamp -size $out/size.tcl -out $out/xschem
file mkdir $out/home/.xschem
set saved [pwd]
cd $out/xschem
exec env HOME=$out/home xschem -n -s -q -x \
    --rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl {set top_is_subckt 1; set undo_type memory} -o $out -N hnmc_opamp.spice hnmc_opamp.sch
cd $saved
set netlist [nester::util::read_file $out/hnmc_opamp.spice]
set settings [dict get [nester::util::read_dict $out/size.tcl] benches]
set tt {name tt process tt vdd 1.20 temp 27}

proc gate_break {text} {
    lassign [nester::classab::subcircuit $text hnmc_opamp] lines first last
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set device [nester::classab::transistor [lindex $lines $index]]
        if {$device eq ""} continue
        lassign $device name d g s b model
        set g [string tolower $g]
        if {$g ni {ds dr} || [string tolower $d] eq $g} continue
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $words 2 2 ${g}m]]
    }
    set lines [linsert $lines $last "vbs dsm ds dc 0 ac 1" "vbr drm dr dc 0 ac -1"]
    return [join $lines \n]\n
}

test classab-against-gate-break {} -body {
    lassign [nester::classab::opened $netlist hnmc_opamp {ds dr} cs5] text tail
    nester::util::write_file $out/opened.spice $text
    nester::util::write_file $out/gates.spice [gate_break $netlist]
    set injected [nester::spice::run test-classab-current \
        [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/opened.spice $settings $tail] \
        -expect [nester::classab::printed]]

    set deck [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/gates.spice $settings $tail]
    set deck [string map [list \
        "iins   0     x1.ds  dc 0 ac 1\n" "" "iinr   0     x1.dr dc 0 ac 1 180\n" "" \
        "let is = i(v.x1.v_ds)" "let is = 0" "let ir = i(v.x1.v_dr)" "let ir = 0" \
        "let tloop = -(is - ir) / ((is + 1) - (ir - 1))" \
        "let tloop = -(v(x1.ds) - v(x1.dr)) / (v(x1.dsm) - v(x1.drm))"] $deck]
    set voltage [nester::spice::run test-classab-voltage $deck -expect [nester::classab::printed]]
    set errors {}
    foreach condition {idle source sink} {
        set a [dict get $injected pm_$condition]
        set b [dict get $voltage pm_$condition]
        puts [format "classab %s at tt: current injection %.1f deg, gate break %.1f deg" $condition $a $b]
        lappend errors [expr {abs($a - $b) < 8}]
    }
    set errors
} -result {1 1 1}

cleanupTests
