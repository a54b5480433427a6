#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_psrr.tcl    stage-1 candidates for supply rejection and offset
# ---------------------------------------------------------------------------
# tclsh designs/hnmc_opamp/studies/run_psrr.tcl, from the repository's root
# after make netlist. Each candidate edits the flat view of the schematic's
# netlist. Every bench of the flow, the class-AB bench and the operating
# point run on it at the six locked corners, and the offset bench at tt
# without mismatch and on seeds 1 to 30; the supply rejection runs again
# with one node at a time held, and with one group of devices at a time on
# a clean supply. Writes build/study/psrr/table.txt.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require nester

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------
# An edit replaces one device line by the lines given; @ stands for the
# line's own name. mirror_cascode takes its gate bias from an ideal source
# at VDD minus cascode_drop, so it bounds what a cascode can give and is
# not a design.

set cascode_drop 0.55
set candidates {
    base {}
    mirror_l2 {
        XM160 {XM160 dm dm vdd vdd sg13_lv_pmos w=8.52u l=2u ng=2 m=1}
        XM180 {XM180 n1 dm vdd vdd sg13_lv_pmos w=8.52u l=2u ng=2 m=1}
    }
    mirror_l4 {
        XM160 {XM160 dm dm vdd vdd sg13_lv_pmos w=17.04u l=4u ng=4 m=1}
        XM180 {XM180 n1 dm vdd vdd sg13_lv_pmos w=17.04u l=4u ng=4 m=1}
    }
    mirror_cascode {
        XM160 {XM160 d160 dm vdd vdd sg13_lv_pmos w=4.26u l=1u ng=2 m=1
               XMC160 dm vbc d160 vdd sg13_lv_pmos w=8.52u l=0.5u ng=2 m=1
               Vbc vdd vbc {cascode_drop}}
        XM180 {XM180 d180 dm vdd vdd sg13_lv_pmos w=4.26u l=1u ng=2 m=1
               XMC180 n1 vbc d180 vdd sg13_lv_pmos w=8.52u l=0.5u ng=2 m=1}
    }
    sinks_l4 {
        XM170 {XM170 fa nbs vss vss sg13_lv_nmos w=11.7u l=4u ng=6 m=1}
        XM190 {XM190 fb nbs vss vss sg13_lv_nmos w=11.7u l=4u ng=6 m=1}
    }
}

proc edited {text edits} {
    global cascode_drop
    set lines {}
    set done {}
    foreach line [split $text \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $edits $name]} {
            foreach new [split [dict get $edits $name] \n] {
                lappend lines [string map [list {{cascode_drop}} $cascode_drop] [string trim $new]]
            }
            lappend done $name
            continue
        }
        lappend lines $line
    }
    foreach name [dict keys $edits] {
        if {$name ni $done} { error "the netlist has no device $name" }
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

set design hnmc_opamp
set sizing [nester::util::read_dict build/size/$design.tcl]
set celldict [dict get $sizing cells $design]
set settings [dict get $sizing benches]
set flat [file normalize build/spice/flat/$design.spice]
set corners [nester::util::corners signoff/$design.limits.toml]
set out [file normalize build/study/psrr]
file delete -force $out
file mkdir $out

set benches {
    openloop {gain_db ugf_hz}
    loop     {phase_margin_deg}
    supply   {idd_ua}
    swing    {low_v high_v}
    pole     {pole_hz}
    psrr     {vdd_db vss_db}
    cmrr     {cmrr_db}
    settle   {t_settle_ns}
}
set samples 30

set jobs {}
dict for {candidate edits} $candidates {
    set netlist [file join $out $candidate.spice]
    nester::util::write_file $netlist [edited [nester::util::read_file $flat] $edits]
    lassign [nester::classab::opened [nester::util::read_file $netlist] $design \
        [dict get $settings classab_nets] [dict get $settings selector_source]] opened tail
    set opened_path [file join $out $candidate.opened.spice]
    nester::util::write_file $opened_path $opened
    foreach corner $corners {
        set name [dict get $corner name]
        set header [file join $out header-$name.spice]
        nester::util::write_file $header [join [nester::simulate::header $corner] \n]\n
        dict for {bench names} $benches {
            set text [nester::util::read_file build/benches/tb_$bench.spice]
            lappend jobs [list psrr-$candidate-$bench-$name \
                [nester::predict::bench_deck $text $design 1 $header $netlist] [list -expect $names]]
        }
        lappend jobs [list psrr-$candidate-classab-$name \
            [nester::classab::deck $design [nester::simulate::header $corner] $opened_path $settings $tail] \
            [list -expect [nester::classab::printed]]]
        lappend jobs [list psrr-$candidate-op-$name [nester::simulate::at_corner \
            [nester::simulate::op_deck $design $celldict $netlist $settings 0] $corner] {}]
    }

    # Offset at tt, without mismatch and on each seed
    set tt [lindex $corners 0]
    set offset [nester::util::read_file build/benches/tb_offset.spice]
    set header [file join $out header-tt.spice]
    lappend jobs [list psrr-$candidate-offset-nominal \
        [nester::predict::bench_deck $offset $design 1 $header $netlist] [list -expect vos_mv]]
    set mismatch [file join $out header-tt-mismatch.spice]
    nester::util::write_file $mismatch [join [nester::mc::header $tt] \n]\n
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend jobs [list psrr-$candidate-offset-$seed \
            [nester::predict::bench_deck $offset $design $seed $mismatch $netlist] [list -expect vos_mv]]
    }
}
# Supply rejection with one node at a time held to its rail by 1 F, which
# leaves the operating point as it is and stops the ripple on that node at
# 1 kHz: the four bias lines of stage 1, and the mirror's diode node dm,
# which shows what a held node does to the rejection
set held {
    nbs vss
    vcn vss
    pbt vdd
    pb  vdd
    dm  vdd
}
foreach candidate {base mirror_cascode} {
    set text [nester::util::read_file [file join $out $candidate.spice]]
    foreach {node rail} $held {
        set netlist [file join $out $candidate-held-$node.spice]
        nester::util::write_file $netlist [string map [list "\n.ends" "\nCheld $node $rail 1\n.ends"] $text]
        foreach name {tt ss_hot} {
            lappend jobs [list psrr-$candidate-held-$node-$name [nester::predict::bench_deck \
                [nester::util::read_file build/benches/tb_psrr.spice] $design 1 \
                [file join $out header-$name.spice] $netlist] {-expect {vdd_db vss_db}}]
        }
    }
}
# Supply rejection with one group of devices at a time fed from a clean
# copy of VDD, through 1 GH and held by 1 F, so that its DC is VDD's and
# no ripple reaches that group at 1 kHz. Each group's own share shows by
# what its clean supply changes.
set groups {
    mirror   {XM160 XM180}
    tail     {XM100}
    stage2   {XM260 XM270}
    stage3   {XM310 XM320}
    output   {XM400 XM560}
    bias     {XM5 XM7 XM8 XM171}
    classab  {XM502 XM503 XM504 XM512 XM513 XM514 XR500 XR560 XR590}
}
set clean $groups
dict set clean all_but_mirror [concat {*}[dict values [dict remove $groups mirror]]]
dict set clean all [concat {*}[dict values $groups]]
foreach candidate {base mirror_cascode} {
    set text [nester::util::read_file [file join $out $candidate.spice]]
    dict for {group devices} $clean {
        set lines {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] in $devices} {
                set line [join [lmap word $words { expr {$word eq "vdd" ? "vdd_clean" : $word} }] " "]
            }
            if {[string match .ends* $line]} { lappend lines "Lclean vdd vdd_clean 1e9" "Cclean vdd_clean vss 1" }
            lappend lines $line
        }
        set netlist [file join $out $candidate-clean-$group.spice]
        nester::util::write_file $netlist [join $lines \n]
        lappend jobs [list psrr-$candidate-clean-$group [nester::predict::bench_deck \
            [nester::util::read_file build/benches/tb_psrr.spice] $design 1 \
            [file join $out header-ss_hot.spice] $netlist] {-expect {vdd_db vss_db}}]
    }
}
set results [nester::spice::run_many $jobs -jobs 4]

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

proc worst {values pick} {
    set best {}
    foreach {corner value} $values {
        if {$best eq "" || ($pick eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

set lines [list [format "%-16s %-22s %s" candidate figure "worst (corner), tt"]]
dict for {candidate edits} $candidates {
    set rows {}
    foreach {label bench figure pick scale digits} {
        psrr_vdd_db    psrr     vdd_db            least    1     %.1f
        psrr_vss_db    psrr     vss_db            least    1     %.1f
        dc_gain_db     openloop gain_db           least    1     %.1f
        ugf_mhz        openloop ugf_hz            least    1e-6  %.2f
        phase_margin   loop     phase_margin_deg  least    1     %.1f
        idd_ua         supply   idd_ua            greatest 1     %.1f
        swing_low_mv   swing    low_v             greatest 1e3   %.1f
        swing_high_mv  swing    high_v            greatest 1e3   %.1f
        pole_mhz       pole     pole_hz           least    1e-6  %.1f
        cmrr_db        cmrr     cmrr_db           least    1     %.1f
        settling_ns    settle   t_settle_ns       greatest 1     %.1f
    } {
        set values {}
        foreach corner $corners {
            set name [dict get $corner name]
            lappend values $name [expr {$scale * [dict get $results psrr-$candidate-$bench-$name $figure]}]
        }
        lassign [worst $values $pick] where value
        lappend lines [format "%-16s %-22s [set digits] (%s), [set digits]" $candidate $label $value $where \
            [dict get $values tt]]
    }
    set classab {}
    set classab_pm {}
    set margins {}
    set devices {}
    foreach corner $corners {
        set name [dict get $corner name]
        set summary [nester::classab::summary [dict get $results psrr-$candidate-classab-$name]]
        lappend classab $name [dict get $summary classab_loop_gain_db]
        set op [nester::simulate::margins $celldict [dict get $results psrr-$candidate-op-$name]]
        lappend margins $name [expr {1000 * [dict get $op worst_margin]}]
        lappend devices $name [dict get $op worst_device]
        lappend classab_pm $name [expr {[dict exists $summary classab_pm_deg] ? [dict get $summary classab_pm_deg] : -999}]
    }
    lassign [worst $classab least] where value
    lappend lines [format "%-16s %-22s %.1f (%s), %.1f" $candidate classab_loop_gain_db $value $where [dict get $classab tt]]
    lassign [worst $classab_pm least] where value
    lappend lines [format "%-16s %-22s %.1f (%s), %.1f" $candidate classab_pm_deg $value $where [dict get $classab_pm tt]]
    lassign [worst $margins least] where value
    lappend lines [format "%-16s %-22s %.1f (%s, %s), %.1f" $candidate least_margin_mv $value $where \
        [dict get $devices $where] [dict get $margins tt]]
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend offsets [dict get $results psrr-$candidate-offset-$seed vos_mv]
    }
    set statistics [nester::mc::statistics $offsets]
    lappend lines [format "%-16s %-22s %.2f, mean %.2f sigma %.2f on seeds 1 to %d, 3 sigma %.2f to %.2f" \
        $candidate offset_mv [dict get $results psrr-$candidate-offset-nominal vos_mv] \
        [dict get $statistics mean] [dict get $statistics sigma] $samples \
        [expr {[dict get $statistics mean] - 3 * [dict get $statistics sigma]}] \
        [expr {[dict get $statistics mean] + 3 * [dict get $statistics sigma]}]]
}
lappend lines "" [format "%-16s %-8s %s" candidate held "psrr_vdd_db at ss_hot and tt"]
foreach candidate {base mirror_cascode} {
    foreach {node rail} $held {
        lappend lines [format "%-16s %-8s %.1f, %.1f" $candidate $node \
            [dict get $results psrr-$candidate-held-$node-ss_hot vdd_db] \
            [dict get $results psrr-$candidate-held-$node-tt vdd_db]]
    }
}
lappend lines "" [format "%-16s %-15s %s" candidate "clean supply" "psrr_vdd_db at ss_hot"]
foreach candidate {base mirror_cascode} {
    dict for {group devices} $clean {
        lappend lines [format "%-16s %-15s %.1f" $candidate $group \
            [dict get $results psrr-$candidate-clean-$group vdd_db]]
    }
}
nester::util::write_file [file join $out table.txt] [join $lines \n]\n
puts [join $lines \n]
