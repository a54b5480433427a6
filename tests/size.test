# ---------------------------------------------------------------------------
# size.test    sizing of the input pair, output stage and layout cells
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out build/test-size
file delete -force $out
set corners [nester::util::corners signoff/hnmc_opamp.limits.toml]
set spec [nester::util::read_dict designs/hnmc_opamp/spec.tcl]

# tables of the locked corners only
nester::gmid::ensure [nester::gmid::corner_tables signoff/hnmc_opamp.limits.toml]

nester::cmd_size hnmc_opamp -out $out/hnmc_opamp.tcl
set sizing [nester::util::read_dict $out/hnmc_opamp.tcl]

proc device {cell name} {
    global sizing
    return [dict get $sizing cells $cell devices $name]
}

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

test size-pair-even-units {} -body {
    set units [dict get [device hnmc_input_pair M110] units]
    list [expr {$units % 2}] [expr {$units >= 4}] \
        [expr {$units == [dict get [device hnmc_input_pair M120] units]}]
} -result {0 1 1}

test size-pair-weak-inversion {} -body {
    set device [device hnmc_input_pair M110]
    list [expr {[dict get $device gmid] >= 25}] \
        [expr {[dict get $device gm] == [dict get $sizing dimensioning gm40]}]
} -result {1 1}

test size-pair-finger-limit {} -body {
    expr {[dict get [device hnmc_input_pair M110] w] <= 5.0}
} -result 1

test size-pair-every-corner {} -body {
    lsort [dict keys [dict get [device hnmc_input_pair M110] corners]]
} -result [lsort {tt ss_hot ss_cold ff_cold sf_cold fs_hot}]

# The source-gate voltage grows as the die gets colder and slower.
test size-pair-headroom-order {} -body {
    set figures [dict get [device hnmc_input_pair M110] corners]
    expr {[dict get $figures ss_cold vgs] > [dict get $figures tt vgs]
          && [dict get $figures tt vgs] > [dict get $figures fs_hot vgs]}
} -result 1

# ---------------------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------------------

test size-output-ratio {} -body {
    set result {}
    foreach {output sense} {M400 M560 M410 M590} {
        set a [device hnmc_output_stage $output]
        set b [device hnmc_output_stage $sense]
        lappend result [expr {[dict get $a units] == 4 * [dict get $b units]}] \
            [expr {[dict get $a w] == [dict get $b w]}] \
            [expr {[dict get $a l] > 0.13}]
    }
    set result
} -result {1 1 1 1 1 1}

test size-output-gm10 {} -body {
    set gm10 [expr {[dict get [device hnmc_output_stage M400] gm] \
        + [dict get [device hnmc_output_stage M410] gm]}]
    expr {abs($gm10 / [dict get $sizing dimensioning gm10] - 1) < 0.1}
} -result 1

test size-output-ratio-five-refused {} -body {
    set changed $spec
    dict set changed output_stage sense_ratio 5
    nester::size::output_stage $changed $corners 60e-6
} -returnCodes error -match glob -result {sense ratio 5 *}

test size-output-ratio-four-taken {} -body {
    set changed $spec
    dict set changed output_stage sense_ratio 4
    dict size [nester::size::output_stage $changed $corners 60e-6]
} -result 3

test size-output-ratio-fraction-refused {} -body {
    set changed $spec
    dict set changed output_stage sense_ratio 2.5
    nester::size::output_stage $changed $corners 60e-6
} -returnCodes error -match glob -result {sense ratio 2.5 *}

# ---------------------------------------------------------------------------
# Finger fit
# ---------------------------------------------------------------------------

# The narrow NMOS finger of the output stage needs a wider finger than the
# table gives; a limit just under the fitted width is refused.
test size-fit-widens-narrow-nmos {} -body {
    set device [device hnmc_output_stage M410]
    expr {[dict get $device w] > [dict get $device table_w] / [dict get $device units]}
} -result 1

test size-fit-just-past-finger-limit {} -body {
    set device [device hnmc_output_stage M410]
    set point [nester::gmid::lookup sg13_lv_nmos tt 27 0.3 0.6 vgs [dict get $device vgs]]
    set start [expr {[dict get $device table_w] / [dict get $device units]}]
    nester::size::fit_finger fit-limit sg13_lv_nmos [dict get $device units] \
        [format %.2f $start] 0.3 [dict get $device vgs] 0.6 [dict get $device id] \
        [expr {[dict get $device w] - 0.02}]
} -returnCodes error -match glob -result {*over the * um finger limit}

test size-fit-step-count {} -body {
    set device [device hnmc_output_stage M410]
    set saved $nester::size::fit_steps
    set nester::size::fit_steps 1
    try {
        nester::size::fit_finger fit-steps sg13_lv_nmos [dict get $device units] \
            [format %.2f [expr {[dict get $device table_w] / [dict get $device units]}]] \
            0.3 [dict get $device vgs] 0.6 [dict get $device id] 5.0
    } finally {
        set nester::size::fit_steps $saved
    }
} -returnCodes error -match glob -result {fit-steps: the finger fit for * A stops after 1 steps at * um, * % off, outside 1.0 %}

# The folding cascode M130 with the bias at 4 uA: three fingers of L = 2 um
# for 1.309 uA at VGS 0.2058 V, from the table's 2.3 um. The current rises
# faster than the width (0.51 of it at 2.3 um, 1.30 at 4.54 um), so the
# proportional steps go past the target and back; the fit that stopped
# 1.0 % off after six steps now ends within the tolerance.
test size-fit-cascode-at-4ua {} -body {
    set fit [nester::size::fit_finger fit-m130 sg13_lv_nmos 3 2.3 2 0.20582 0.31 1.309e-6 5.0]
    set ratio [expr {[dict get $fit op id] / 1.309e-6}]
    puts "fit of M130 at 4 uA: [dict get $fit w] um after [dict get $fit steps] steps, [format %+.2f [expr {100 * ($ratio - 1)}]] %"
    expr {abs($ratio - 1) <= 0.01}
} -result 1

# With the slope taken from the second step, the same fit needs fewer steps
# than with proportional steps alone
test size-fit-cascode-slope-steps {} -body {
    set saved $nester::size::proportional_steps
    try {
        set nester::size::proportional_steps 10
        set plain [dict get [nester::size::fit_finger fit-m130-plain sg13_lv_nmos 3 2.3 2 0.20582 0.31 1.309e-6 5.0] steps]
        set nester::size::proportional_steps 1
        set slope [dict get [nester::size::fit_finger fit-m130-slope sg13_lv_nmos 3 2.3 2 0.20582 0.31 1.309e-6 5.0] steps]
    } finally {
        set nester::size::proportional_steps $saved
    }
    puts "fit of M130 at 4 uA: $plain proportional steps, $slope with the slope"
    expr {$slope < $plain}
} -result 1

# More fingers after a fit at the limit: 4 fingers that needed 6.02 um at
# a 5 um limit take ceil(4 * 6.02 / 5) = 5, one that needed 5.01 um takes
# one more; another failure is raised as it was, and a fourth try refused.
test size-more-units {} -body {
    set limit [list -errorcode [list NESTER FINGER_LIMIT 6.02]]
    set near [list -errorcode [list NESTER FINGER_LIMIT 5.01]]
    set wide [list -errorcode [list NESTER FINGER_LIMIT 12.6]]
    list [nester::size::more_units m $limit 4 5.0 1] [nester::size::more_units m $near 4 5.0 1] \
        [nester::size::more_units m $wide 4 5.0 2] \
        [catch {nester::size::more_units "other" {-code 1 -errorcode NONE} 4 5.0 1} a] $a \
        [catch {nester::size::more_units "M1: over" $limit 9 5.0 4} b] $b
} -result {5 5 11 1 other 1 {refused: M1: over, with 9 fingers after 4 unit counts}}

test size-retry-keys-apart {} -body {
    set spec [nester::util::read_dict designs/hnmc_opamp/spec.tcl]
    dict unset spec dimensioning margin_6_retries
    set path $out/retry-half.tcl
    set handle [open $path w]
    dict for {key value} $spec { puts $handle [list $key $value] }
    close $handle
    nester::cmd_size hnmc_opamp -spec $path -out $out/retry-half-size.tcl
} -returnCodes error -result {spec dimensioning gives one of retry_under and margin_6_retries without the other}

test size-fit-unknown-model {} -body {
    nester::size::finger_op fit-nokit nokit_nmos 1 1.0 0.3 0.5 0.6
} -returnCodes error -match glob -result {no finger simulation*}

# ---------------------------------------------------------------------------
# Layout cells
# ---------------------------------------------------------------------------

set cuts [nester::util::read_dict tests/cases/size_cuts.tcl]

# One cut of the small case, or its error message
proc cut {name {existing {}}} {
    global cuts
    set entries [dict create $name [dict get $cuts cuts $name]]
    if {[catch {nester::size::layout_cells small_amp $entries \
            [dict get $cuts amplifier] $existing} result]} {
        return $result
    }
    return [dict get $result $name]
}

test size-cut-ports {the cascode's middle node stays inside, the rest are ports} -body {
    dict get [cut good] ports
} -result {in out bias vss}

test size-cut-devices-copied {} -body {
    expr {[dict get [cut good] devices MB] eq [dict get $cuts amplifier devices MB]}
} -result 1

test size-cut-unknown-device {} -body {
    cut unknown
} -result {layout cell unknown names MZ, which small_amp does not have}

test size-cut-garbled {} -body {
    list [cut garbled] [cut group_key]
} -result [list \
    {layout cell garbled is not a dict} \
    {layout cell group_key: group sinks has unknown key 'rows'}]

test size-cut-resistor {a device without a unit layout is refused} -body {
    cut resistor
} -result {cell resistor: R1 has no d}

test size-cut-taken {a device of a cell sized before is refused} -body {
    cut good {small_pair {devices {MB {}}}}
} -result {layout cell good names MB, which is in small_pair already}

# The reference is scaled until the idle current predicted at tt lies
# within 1 % of the output stage's current
test size-reference-centred {} -body {
    set iq [dict get $sizing cells hnmc_opamp devices M400 id]
    set predicted [dict get $sizing predicted tt iq_a]
    set scale [dict get $sizing dimensioning reference_scale]
    puts [format "size reference: scale %.3f, idle current at tt %.2f uA against %.2f uA" \
        $scale [expr {1e6 * $predicted}] [expr {1e6 * $iq}]]
    list [expr {abs($predicted / $iq - 1) <= 0.0101}] [expr {$scale > 0}]
} -result {1 1}

# The own row of the pole bench lies at or above the bound of rule (7),
# gm10/cl, in Hz, and within 1 MHz of it
test size-pole-row-at-rule-7 {} -body {
    set bound [expr {[dict get $sizing rules rule7_bound] / (2 * acos(-1))}]
    set row [lsearch -inline -index 0 [lmap row [nester::util::tables signoff/hnmc_opamp.toml spec] {
        list [dict get $row name] [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    }] pole]
    set least [lindex $row 1]
    puts [format "size rule (7): bound %.3f MHz, row %.3f MHz" [expr {$bound / 1e6}] [expr {$least / 1e6}]]
    list [expr {$least >= $bound}] [expr {$least - $bound < 1e6}]
} -result {1 1}

# The whole amplifier comes last, as the top cell that places the others
test size-cut-drawn {every cell is drawn, the whole amplifier last} -body {
    list [expr {[dict get $sizing drawn_cells] eq [dict keys [dict get $sizing cells]]}] \
        [lindex [dict get $sizing drawn_cells] end]
} -result {1 hnmc_opamp}

test size-cut-amplifier-ports {} -body {
    lmap cell {hnmc_selector hnmc_classab_mirror hnmc_stage2 hnmc_folding hnmc_stage3
               hnmc_trim hnmc_bias} {
        dict get $sizing cells $cell ports
    }
} -result [list \
    {ds vsp cs5 vsn dr vref isp vss} \
    {ds dr n2a n2b gn gp vdd} \
    {n2a n1 n2b pb vdd vss} \
    {n1 vcn fa fb nbs vdd vss} \
    {gn n2b gp pb n2a ibias vdd vss} \
    {vref ibias trim0 trim1 trim2 vss} \
    {cs1 pb vcn nbs ibias cs5 vdd vss}]

# The internal nodes rp and rr of the two series drops stay inside the row
test size-cut-passive-ports {} -body {
    lmap cell {hnmc_resistors hnmc_cap_miller hnmc_cap_output hnmc_cap_classab} {
        dict get $sizing cells $cell ports
    }
} -result {{vdd vsp vsn vref vss} {n1 n2a out n2b} {gp out gn} {n2a n2b}}

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

test size-missing-tables {} -body {
    set saved $nester::gmid::dir
    set nester::gmid::dir [file join $root $out empty]
    try {
        nester::cmd_size hnmc_opamp -out $out/missing.tcl
    } finally {
        set nester::gmid::dir $saved
    }
} -returnCodes error -match glob -result {*missing*}

test size-missing-tables-writes-nothing {} -body {
    file exists $out/missing.tcl
} -result 0

test size-unknown-design {} -body {
    nester::cmd_size nokit_opamp -out $out/nokit.tcl
} -returnCodes error -match glob -result {missing file*}

# ---------------------------------------------------------------------------
# Second simulation of the sized devices
# ---------------------------------------------------------------------------

# Each device is biased at the VGS the sizer read from the table, with the
# drain at the table's VDS, and must draw its design current within 3 %.
proc operating_point {name model units w l vgs vds} {
    set width [expr {$units * $w}]
    if {$model eq "sg13_lv_pmos"} {
        set body "vtop top 0 1.2\nvgs top g $vgs\nvds top d $vds\nxm1 d g top top $model w=${width}u l=${l}u ng=$units m=1"
        set prefix @n.xm1.nsg13_lv_pmos
    } else {
        set body "vgs g 0 $vgs\nvds d 0 $vds\nxm1 d g 0 0 $model w=${width}u l=${l}u ng=$units m=1"
        set prefix @n.xm1.nsg13_lv_nmos
    }
    set deck "* sized device $name\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n$body\n"
    append deck ".control\nop\nlet id = abs(${prefix}\[ids\])\nlet gm = ${prefix}\[gm\]\n"
    append deck "print id gm\n.endc\n.end\n"
    return [nester::spice::run test-size-$name $deck -expect {id gm}]
}

foreach {cell name} {
    hnmc_input_pair M110 hnmc_output_stage M400 hnmc_output_stage M560
    hnmc_output_stage M410 hnmc_output_stage M590
} {
    test size-second-simulation-$name {} -body {
        set device [device $cell $name]
        set vds [dict get $device vds_table]
        set figures [operating_point $name [dict get $device model] [dict get $device units] \
            [dict get $device w] [dict get $device l] [dict get $device vgs] $vds]
        set id_error [expr {[dict get $figures id] / [dict get $device id] - 1}]
        set gm_error [expr {[dict get $figures gm] / [dict get $device gm] - 1}]
        puts [format "size %s: sizer id %.4g A gm %.4g S, ngspice id %.4g A gm %.4g S (%+.1f %%, %+.1f %%)" \
            $name [dict get $device id] [dict get $device gm] [dict get $figures id] \
            [dict get $figures gm] [expr {100 * $id_error}] [expr {100 * $gm_error}]]
        expr {abs($id_error) < 0.03 && abs($gm_error) < 0.03}
    } -result 1
}

# The corner figures keep the tt width and current and read the tables by ID/W.
# Here the device is fed its design current at the corner's process and
# temperature, and the gate voltage it settles at must be within 3 % of the
# sizer's. The NMOS output device has narrow fingers that the tables do not
# hold (design review, section 4).
proc corner_vgs {name model units w l id process temp vds} {
    set width [expr {$units * $w}]
    # the PMOS source sits at ground, with gate and drain below it
    if {$model eq "sg13_lv_pmos"} {
        set body "vg g 0 0\nvd d 0 -$vds\nxm1 d g 0 0 $model w=${width}u l=${l}u ng=$units"
        set sweep "dc vg 0 -1 -0.0005"
    } else {
        set body "vg g 0 0\nvd d 0 $vds\nxm1 d g 0 0 $model w=${width}u l=${l}u ng=$units"
        set sweep "dc vg 0 1 0.0005"
    }
    set deck "* corner check of $name\n.lib cornerMOSlv.lib mos_$process\n.temp $temp\n$body\n"
    append deck ".control\n$sweep\nlet idd = abs(i(vd))\n"
    append deck "meas dc vgs find v(g) when idd=$id\n.endc\n.end\n"
    set vgs [dict get [nester::spice::run test-size-corner-$name-$process-$temp $deck -expect vgs] vgs]
    return [expr {abs($vgs)}]
}

foreach {cell name corner} {
    hnmc_input_pair M110 ss_cold hnmc_input_pair M110 fs_hot
    hnmc_output_stage M400 ss_cold hnmc_output_stage M410 ss_cold
} {
    test size-corner-vgs-$name-$corner {} -body {
        set device [device $cell $name]
        set vds [dict get $device vds_table]
        foreach c $corners {
            if {[dict get $c name] eq $corner} break
        }
        set vgs [corner_vgs $name [dict get $device model] [dict get $device units] \
            [dict get $device w] [dict get $device l] [dict get $device id] \
            [dict get $c process] [dict get $c temp] $vds]
        set predicted [dict get $device corners $corner vgs]
        puts [format "size %s at %s: sizer vgs %.4f V, ngspice %.4f V (%+.1f %%)" \
            $name $corner $predicted $vgs [expr {100 * ($predicted / $vgs - 1)}]]
        expr {abs($predicted / $vgs - 1) < 0.03}
    } -result 1
}

cleanupTests
