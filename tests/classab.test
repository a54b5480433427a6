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

# The fingers of an extracted tail lie in parallel, and the first is read
test classab-opened-two-tails {} -body {
    set text [string map [list ".ends" "XM531 cs5 ibias vss vss sg13_lv_nmos w=1u l=2u\n.ends"] [small]]
    lindex [nester::classab::opened $text amp {ds dr} cs5] 1
} -result XM530

test classab-opened-no-tail {} -body {
    set text [string map [list "XM530 cs5 ibias vss vss" "XM530 cs6 ibias vss vss"] [small]]
    nester::classab::opened $text amp {ds dr} cs5
} -returnCodes error -result {amp has no NMOS device from cs5 to vss, the selector's tail}

# Extraction writes a transistor's source first at times: the selector's
# drain on ds moves all the same, the diode stays, and the tail is found
test classab-opened-source-first {} -body {
    set text [string map [list \
        "XM510 ds vsp cs5 vss" "XM510 cs5 vsp ds vss" \
        "XM503 ds ds vdd vdd" "XM503 vdd ds ds vdd" \
        "XM530 cs5 ibias vss vss" "XM530 vss ibias cs5 vss"] [small]]
    lassign [nester::classab::opened $text amp {ds dr} cs5] opened tail
    set lines [split $opened \n]
    list $tail [lsearch -inline -glob $lines {XM510 *}] [lsearch -inline -glob $lines {XM503 *}]
} -result {XM530 {XM510 cs5 vsp ds_sel vss sg13_lv_nmos w=1u l=1u ng=1 m=1} {XM503 vdd ds ds vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1}}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

# Figures of one run, every condition a healthy loop unless given
proc run_values {args} {
    set values {tail_idle 300 tail_source 300 tail_sink 301}
    foreach condition {idle source sink} {
        dict set values pm_$condition 70
        dict set values xo_$condition 1e7
        dict set values ph0_$condition 0.001
        dict set values gain0_$condition 49
    }
    return [dict merge $values $args]
}

test classab-summary-worst-either-order {} -body {
    set a [nester::classab::summary [run_values pm_source 55 xo_source 2e7 pm_sink 60 xo_sink 3e7]]
    set b [nester::classab::summary [run_values pm_source 60 xo_source 2e7 pm_sink 55 xo_sink 3e7]]
    list [dict get $a classab_pm_deg] [dict get $a classab_crossover_hz] [dict get $a classab_worst] \
        [dict get $b classab_pm_deg] [dict get $b classab_crossover_hz] [dict get $b classab_worst] \
        [dict get $a selector_tail_margin_mv]
} -result {55 2e7 source 55 3e7 sink 300}

test classab-summary-least-gain-either-order {} -body {
    list [dict get [nester::classab::summary [run_values gain0_idle 30 gain0_sink 45]] classab_loop_gain_db] \
        [dict get [nester::classab::summary [run_values gain0_idle 45 gain0_sink 30]] classab_loop_gain_db]
} -result {30 30}

# A reversed loop starts at 180 degrees: 180 + 70 at crossover reads
# 250 degrees, which is -110 counted from -180
test classab-summary-reversed-start {} -body {
    lmap start {89.9 90.1 179.99 -179.99} {
        set summary [nester::classab::summary [run_values ph0_source $start pm_source 250]]
        list [dict get $summary classab_pm_deg] [dict get $summary classab_worst]
    }
} -result {{70 idle} {-110 source} {-110 source} {70 idle}}

test classab-summary-reversed-negative-start {} -body {
    dict get [nester::classab::summary [run_values ph0_sink -179.99 pm_sink -69]] classab_pm_deg
} -result -69

test classab-summary-missing {} -body {
    nester::classab::summary [dict remove [run_values] pm_sink]
} -returnCodes error -result {pm_sink and xo_sink must come together}

# A condition without a crossover leaves the margin unmeasured, and the
# loop gain is still read
test classab-summary-uncrossed {} -body {
    set summary [nester::classab::summary [dict remove [run_values gain0_sink -24.8] pm_sink xo_sink]]
    list [dict exists $summary classab_pm_deg] [dict get $summary classab_uncrossed] \
        [dict get $summary classab_loop_gain_db]
} -result {0 sink -24.8}

test classab-summary-garbled-gain {} -body {
    nester::classab::summary [run_values gain0_source 4x9]
} -returnCodes error -result {gain0_source '4x9' is not a gain}

test classab-summary-no-start-phase {} -body {
    nester::classab::summary [dict remove [run_values] ph0_idle]
} -returnCodes error -result {ph0_idle missing}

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
# The benches read the flat view of the hierarchical netlist
set netlist [nester::netlist::flat_of [nester::util::read_file $out/hnmc_opamp.spice] hnmc_opamp $out/hnmc_opamp.spice]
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
        set ga [dict get $injected gain0_$condition]
        set gb [dict get $voltage gain0_$condition]
        puts [format "classab %s at tt: current injection %.1f deg and %.2f dB at 1 Hz,\
            gate break %.1f deg and %.2f dB" $condition $a $ga $b $gb]
        lappend errors [expr {abs($a - $b) < 8}] [expr {abs($ga - $gb) < 3}]
    }
    set errors
} -result {1 1 1 1 1 1}

# The drains of the minimum selector and of the reference side exchanged, as
# the planted fault swapped_selector exchanges them in the device table
proc swapped {text} {
    lassign [nester::classab::subcircuit $text hnmc_opamp] lines first last
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set device [nester::classab::transistor [lindex $lines $index]]
        if {$device eq ""} continue
        lassign $device name d g
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        switch -- [string tolower $d]/[string tolower $g] {
            ds/vsp - ds/vsn { lset lines $index [join [lreplace $words 1 1 dr]] }
            dr/vref         { lset lines $index [join [lreplace $words 1 1 ds]] }
        }
    }
    return [join $lines \n]\n
}

# The class-AB bench of TEXT at tt, with the operating point started from
# ds and dr at START volts when START is given
proc classab_run {name text start} {
    global out tt settings
    lassign [nester::classab::opened $text hnmc_opamp {ds dr} cs5] opened tail
    nester::util::write_file $out/$name.spice $opened
    set deck [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/$name.spice $settings $tail]
    if {$start ne ""} {
        set deck [string map [list "\n.control\n" "\n.nodeset v(x1.ds)=$start v(x1.dr)=$start\n.control\n"] $deck]
    }
    return [nester::spice::run test-classab-$name $deck -expect [nester::classab::printed]]
}

# Without a start the swapped loop settles on a railed root, where its
# gain stays under 0 dB, so no margin can be read, and the loop gain is
# the figure that fails
test classab-swapped-selector-railed {} -body {
    set summary [nester::classab::summary [classab_run swapped-railed [swapped $netlist] {}]]
    puts [format "classab swapped at tt without a start: loop gain %.1f dB, no crossover at %s" \
        [dict get $summary classab_loop_gain_db] [dict get $summary classab_uncrossed]]
    list [dict exists $summary classab_pm_deg] [dict get $summary classab_uncrossed] \
        [expr {[dict get $summary classab_loop_gain_db] < 0}]
} -result {0 {idle source sink} 1}

# At its balanced root the swapped loop carries the currents of the sound
# amplifier, whose operating point therefore lies on that root. Started from
# every node of the sound amplifier, the swapped netlist settles there, with
# a high loop gain whose phase starts at 180 degrees, and its margin must
# read negative.
test classab-swapped-selector-balanced-root {} -body {
    lassign [nester::classab::opened $netlist hnmc_opamp {ds dr} cs5] opened tail
    nester::util::write_file $out/sound.spice $opened
    set deck [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/sound.spice $settings $tail]
    set deck "[string range $deck 0 [string first "let tail_idle" $deck]-1]print all\n.endc\n.end\n"
    set nodes {}
    dict for {node value} [nester::spice::run test-classab-sound-nodes $deck] {
        if {[string match x1.* $node] || $node eq "out"} { lappend nodes "v($node)=$value" }
    }

    lassign [nester::classab::opened [swapped $netlist] hnmc_opamp {ds dr} cs5] opened tail
    nester::util::write_file $out/swapped.spice $opened
    set deck [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/swapped.spice $settings $tail]
    set deck [string map [list "\n.control\n" "\n.nodeset [join $nodes]\n.control\n"] \
        [string range $deck 0 [string first "alter iload dc=[dict get $settings drive]" $deck]-1]]
    set values [nester::spice::run test-classab-swapped-balanced "$deck.endc\n.end\n" \
        -expect {pm_idle ph0_idle gain0_idle}]
    set margin [nester::classab::margin [dict get $values pm_idle] [dict get $values ph0_idle]]
    puts [format "classab swapped at tt from %d nodes of the sound amplifier: loop gain %.1f dB,\
        phase starts at %.1f deg, %.1f deg read from 180, margin %.1f deg" [llength $nodes] \
        [dict get $values gain0_idle] [dict get $values ph0_idle] [dict get $values pm_idle] $margin]
    list [expr {[dict get $values gain0_idle] > 20}] [expr {abs([dict get $values ph0_idle]) > 90}] \
        [expr {$margin < 0}]
} -result {1 1 1}

test classab-margin-garbled {} -body {
    nester::classab::margin 70 nan
} -returnCodes error -result {'nan' is not a phase}

# The start only guides the operating point, so the sound loop must read the
# same margins with it as without it
test classab-start-leaves-sound-loop {} -body {
    set with [nester::classab::summary [classab_run sound-start $netlist 0.810]]
    set without [nester::classab::summary [classab_run sound $netlist {}]]
    puts [format "classab at tt: %.2f deg from a start, %.2f deg without" \
        [dict get $with classab_pm_deg] [dict get $without classab_pm_deg]]
    expr {abs([dict get $with classab_pm_deg] - [dict get $without classab_pm_deg]) < 0.1}
} -result 1

# The shunt that lets a railed loop converge leaves the sound loop as it is
test classab-shunt-leaves-sound-loop {} -body {
    lassign [nester::classab::opened $netlist hnmc_opamp {ds dr} cs5] opened tail
    nester::util::write_file $out/shunt.spice $opened
    set deck [nester::classab::deck hnmc_opamp [nester::simulate::header $tt] $out/shunt.spice $settings $tail]
    set with [nester::spice::run test-classab-shunt $deck -expect [nester::classab::printed]]
    set without [nester::spice::run test-classab-noshunt [string map {".option rshunt=1e10\n" ""} $deck] \
        -expect [nester::classab::printed]]
    set rows {}
    foreach condition {idle source sink} {
        puts [format "classab %s at tt: %.3f dB and %.2f deg with the shunt, %.3f dB and %.2f deg without" \
            $condition [dict get $with gain0_$condition] [dict get $with pm_$condition] \
            [dict get $without gain0_$condition] [dict get $without pm_$condition]]
        lappend rows [expr {abs([dict get $with gain0_$condition] - [dict get $without gain0_$condition]) < 0.1}] \
            [expr {abs([dict get $with pm_$condition] - [dict get $without pm_$condition]) < 0.2}]
    }
    set rows
} -result {1 1 1 1 1 1}

cleanupTests
