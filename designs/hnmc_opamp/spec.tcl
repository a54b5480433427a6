# ---------------------------------------------------------------------------
# spec.tcl    design targets of hnmc_opamp
# ---------------------------------------------------------------------------
# The limits themselves are the specification's (signoff/hnmc_opamp.limits.toml).
# These are the design values aimed at the typical corner.

design          hnmc_opamp
vdd             1.2
vdd_min         1.08
load_c          10e-12
load_r          10e3
ibias           5e-6

# ---------------------------------------------------------------------------
# Dimensioning
# ---------------------------------------------------------------------------
# The unity-gain frequency sits at the bound of (6), the maximally flat
# case, as in the paper's comparison with single Miller compensation. gm20
# at 2.8 times the maximally flat value of (5) and gm30 at 4 times the bound
# of (7) give back the phase margin that the bound and the wiring take: with
# 2.4 and 3 times, the extracted netlist read 55 degrees at ff_cold, and a
# resonance of stages 2 to 4 near 19 MHz touched 0 dB. The network check
# holds the phase margin row's 55 degrees with wiring_node on every inner
# node and wiring_out on out; its network has the folded stage 1 with its
# folding and mirror nodes, and read 56.1 degrees at ff_cold where the
# extracted netlist read 56.7. A design that the check refuses by at most
# retry_under degrees is sized again with the margin of (6) at each of
# margin_6_retries in turn: more gm10 for the same unity-gain frequency.

dimensioning {
    ugf           4.9e6
    margin_6      1.0
    factor_5      2.8
    factor_7      4.0
    cm3_over_cm2  2.0
    cm1           2e-12
    wiring_out    300e-15
    wiring_node   150e-15
    pm_min        55
    retry_under   5
    margin_6_retries {1.1 1.2 1.3}
    iq_scales     {0.85 1.0 1.15}
    stages {
        gm40   M110
        gm240  M240
        gm250  M250
        gm300  M300
        gm310  M310
        gm400  M400
        gm410  M410
        gm130  M130
        gm150  M150
        gm160  M160
        gm180  M180
    }
    output_copies {M560 M590}
    pair_copies   {M120}
    capacitors {
        cm1a  CM1A
        cm1b  CM1B
        cm2a  CM2A
        cm2b  CM2B
        cm3   CM3
    }
}

# ---------------------------------------------------------------------------
# Cell targets
# ---------------------------------------------------------------------------

input_pair {
    id          1.9e-6
    idw         2.4e-8
    l           0.5
    vds         0.68
    max_finger  5.0
    min_units   16
}

output_stage {
    gmid        12.5
    l           0.5
    vds         0.6
    sense_ratio 4
    max_finger  5.0
}

# ---------------------------------------------------------------------------
# Whole amplifier
# ---------------------------------------------------------------------------
# Devices are sized in this order. A current may name the simulated current
# of a device above it (i_NAME). The stage-2 and stage-3 loads are solved
# from the currents at their nodes with the minimum selector balanced, so
# the class-AB loop sits at the middle of its range at idle. The sense and
# reference voltages drop about sense_drop across rppd units of one value.
# The trim legs carry reference_scale, which the sizer sets so that the idle
# current predicted at tt with the middle code meets the target.
# CAB, drawn as two capacitors, lies between n2a and n2b and loads only the
# class-AB mode, which drives the two nodes apart, and leaves the main loop,
# which moves them together, alone. The class-AB loop crosses over where
# the direct feeds M502 and M512 into gn and gp carry it, not where CAB
# does, so its margin is set by their ratio to the diodes M503 and M513, by
# the sense resistors and by the selector's tail. The feeds take two units
# of the six-unit diodes and the sense voltage drops 0.22 V: with four-unit
# diodes and 0.28 V the extracted netlist read -3 degrees at ff_cold at full
# source current. At full source the loop gain there runs within 1 dB of
# 0 dB from 12 to 19 MHz, and a drop of 0.25 V lifts a peak near 18 MHz
# over it, where the margin reads 28 degrees; at 0.21 V the selector M510
# keeps only 46 mV of VDS minus VDSAT at ss_hot. The tail M530 takes 12
# units, which keeps the loop gain at 1 Hz above its row at ss_hot.
# M300 and M310 are short and narrow, so n2a, n2b, gp and gn carry little of
# their capacitance, and M320 gives M300 enough current that n2a holds
# M240 in saturation at fs_hot: 1.1 times that of M6, because at 0.88 times
# the gm20 of factor_5 took M300 into weaker inversion and left M240 with
# 36 mV of VDS minus VDSAT there.
# M100 takes the fingers of M5 that carry twice the pair's current (13 at
# a bias of 5 uA), so the pair keeps its current when the bias moves; with
# the fixed 13 of the first table, a bias of 4 uA gave a unity-gain
# frequency 23 % under the prediction (make sweep). The folding mirror M160
# and M180 runs at L = 1 um, so its pole lies well above the unity-gain
# frequency. The folding sinks M170 and M190
# and their diode M172 run at L = 2 um, because at L = 1 um their mismatch
# gave most of the input offset.

sense_drop      0.22

amplifier {
    ports {vdd vss inp inn out ibias trim0 trim1 trim2}
    pair_nets {d1 fa d2 fb s cs1}
    output_nets {sp isp sn vsn}
    devices {
        M3    {model sg13_lv_nmos nets {d ibias g ibias s vss b vss} current {$ibias} gmid 12.5 l 4 vds 0.33 units 4 role bias}
        M4    {model sg13_lv_nmos nets {d pbt g ibias s vss b vss} like M3 units 2 vds 0.84 role bias}
        M5    {model sg13_lv_pmos nets {d pbt g pbt s vdd b vdd} current {$i_M4} gmid 22.4 l 2 vds 0.36 units 10 role bias}
        M6    {model sg13_lv_nmos nets {d pb g ibias s vss b vss} like M3 units 4 vds 0.70 role bias}
        M7    {model sg13_lv_pmos nets {d pb g pb s vdd b vdd} current {$i_M6} gmid 10.6 l 2 vds 0.50 units 4 role bias}
        M8    {model sg13_lv_pmos nets {d vcn g pb s vdd b vdd} like M7 units 2 vds 0.74 role bias}
        M9    {model sg13_lv_nmos nets {d vcn g vcn s vss b vss} current {$i_M8} gmid 7.0 l 1 vds 0.46 units 1 role bias}
        M171  {model sg13_lv_pmos nets {d nbs g pb s vdd b vdd} like M7 units 1 vds 0.88 role bias}
        M172  {model sg13_lv_nmos nets {d nbs g nbs s vss b vss} current {$i_M171} gmid 14 l 2 vds 0.32 units 1 role bias}

        M100  {model sg13_lv_pmos nets {d cs1 g pbt s vdd b vdd} like M5 current {2 * $i_in} vds 0.31 role tail}
        M170  {model sg13_lv_nmos nets {d fa g nbs s vss b vss} like M172 units 3 vds 0.22 role sink}
        M190  {model sg13_lv_nmos nets {d fb g nbs s vss b vss} like M172 units 3 vds 0.23 role sink}
        M130  {model sg13_lv_nmos nets {d n1 g vcn s fa b vss} current {$i_M170 - $i_in} gmid 23.5 l 2 vds 0.31 units 2 role cascode}
        M150  {model sg13_lv_nmos nets {d dm g vcn s fb b vss} like M130 ratio 1 vds 0.53 role cascode}
        M160  {model sg13_lv_pmos nets {d dm g dm s vdd b vdd} current {$i_M150} gmid 14.2 l 1 vds 0.44 units 2 role mirror}
        M180  {model sg13_lv_pmos nets {d n1 g dm s vdd b vdd} like M160 ratio 1 vds 0.67 role mirror}

        M240  {model sg13_lv_nmos nets {d n2a g n1 s vss b vss} gm {$gm30 / 2} gmid 7.0 l 1 vds 0.41 units 2 role stage2}
        M250  {model sg13_lv_nmos nets {d n2b g n1 s vss b vss} like M240 ratio 1 vds 0.64 role stage2}

        M570  {model sg13_lv_nmos nets {d isp g isp s vss b vss} current {$i_M560} gmid 14.6 l 1 vds 0.32 units 2 role sense}
        M580  {model sg13_lv_nmos nets {d vsp g isp s vss b vss} like M570 units 1 vds 0.97 role sense}
        R560  {model rppd nets {p vdd m rp} body vss w 1 resistance {$sense_drop * $sense_ratio / $iq}}
        R561  {model rppd nets {p rp m vsp} body vss w 1 resistance {$sense_drop * $sense_ratio / $iq}}
        R590  {model rppd nets {p vdd m vsn} body vss w 1 resistance {$sense_drop * $sense_ratio / $iq}}

        M530  {model sg13_lv_nmos nets {d cs5 g ibias s vss b vss} like M3 units 12 vds 0.54 role tail}
        M510  {model sg13_lv_nmos nets {d ds g vsp s cs5 b vss} current {$i_M530 / 4} gmid 13 l 1 vds 0.27 units 1 role selector}
        M520  {model sg13_lv_nmos nets {d ds g vsn s cs5 b vss} like M510 units 1 vds 0.27 role selector}
        M500  {model sg13_lv_nmos nets {d dr g vref s cs5 b vss} like M510 units 1 vds 0.27 role selector}
        M501  {model sg13_lv_nmos nets {d dr g vref s cs5 b vss} like M510 units 1 vds 0.27 role selector}
        M503  {model sg13_lv_pmos nets {d ds g ds s vdd b vdd} current {$i_M530 / 2} gmid 22 l 0.3 vds 0.39 units 6 role classab}
        M513  {model sg13_lv_pmos nets {d dr g dr s vdd b vdd} like M503 units 6 vds 0.39 role classab}
        M504  {model sg13_lv_pmos nets {d n2a g ds s vdd b vdd} like M503 units 11 vds 0.79 role classab}
        M514  {model sg13_lv_pmos nets {d n2b g dr s vdd b vdd} like M503 units 11 vds 0.56 role classab}
        M502  {model sg13_lv_pmos nets {d gn g ds s vdd b vdd} like M503 units 2 vds 0.80 role classab}
        M512  {model sg13_lv_pmos nets {d gp g dr s vdd b vdd} like M503 units 2 vds 0.49 role classab}

        M260  {model sg13_lv_pmos nets {d n2a g pb s vdd b vdd} current {$i_M240 - $i_M504} mirror M7 vds 0.79 role load}
        M270  {model sg13_lv_pmos nets {d n2b g pb s vdd b vdd} current {$i_M250 - $i_M514} mirror M7 vds 0.56 role load}

        M601  {model sg13_lv_nmos nets {d t1 g ibias s vss b vss} current {0.12 * $iq / $sense_ratio / 2 * $reference_scale} mirror M3 vds 0.63 units 1 role trim}
        M602  {model sg13_lv_nmos nets {d t2 g ibias s vss b vss} like M601 units 2 vds 0.59 role trim}
        M603  {model sg13_lv_nmos nets {d t3 g ibias s vss b vss} like M601 units 4 vds 0.71 role trim}
        M600  {model sg13_lv_nmos nets {d vref g ibias s vss b vss} like M601 units 5 vds 0.95 role trim}
        M611  {model sg13_lv_nmos nets {d vref g trim0 s t1 b vss} w 0.3 l 0.13 units 1 role switch}
        M612  {model sg13_lv_nmos nets {d vref g trim1 s t2 b vss} w 0.3 l 0.13 units 1 role switch}
        M613  {model sg13_lv_nmos nets {d vref g trim2 s t3 b vss} w 0.6 l 0.13 units 1 role switch}
        R500  {model rppd nets {p vdd m rr} body vss w 1 resistance {$sense_drop * $sense_ratio / $iq}}
        R501  {model rppd nets {p rr m vref} body vss w 1 resistance {$sense_drop * $sense_ratio / $iq}}

        M320  {model sg13_lv_pmos nets {d gp g pb s vdd b vdd} current {1.1 * $i_M6} mirror M7 vds 0.49 role load}
        M300  {model sg13_lv_nmos nets {d gp g n2a s vss b vss} current {$i_M320 + $i_M512}
               gmid {$gm20 / 2 / ($i_M320 + $i_M512)} l 0.3 vds 0.72 units 1 role stage3}
        M310  {model sg13_lv_pmos nets {d gn g n2b s vdd b vdd} current {$i_M300}
               gmid {$gm20 / 2 / $i_M300} l 0.3 vds 0.76 units 1 role stage3}
        M330  {model sg13_lv_nmos nets {d gn g ibias s vss b vss} current {$i_M310 + $i_M502} mirror M3 vds 0.40 units 8 role load}

        CM3   {model cap_cmim nets {c0 n1 c1 out} capacitance {$cm3} role compensation}
        CM2A  {model cap_cmim nets {c0 n1 c1 n2a} capacitance {$cm2 / 2} role compensation}
        CM2B  {model cap_cmim nets {c0 n1 c1 n2b} capacitance {$cm2 / 2} role compensation}
        CM1A  {model cap_cmim nets {c0 gp c1 out} capacitance {$cm1 / 2} role compensation}
        CM1B  {model cap_cmim nets {c0 gn c1 out} capacitance {$cm1 / 2} role compensation}
        CAB   {model cap_cmim nets {c0 n2a c1 n2b} capacitance {6e-12} role compensation}
        CAB2  {model cap_cmim nets {c0 n2a c1 n2b} capacitance {6e-12} role compensation}
    }
}

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------
# Each family is drawn from one square cap_cmim unit, so that Cm3 against
# Cm2a and Cm2b and Cm1a against Cm1b hold their ratios over process. A
# unit is at most 30 um square, the largest that Magic's generator draws.

capacitor_arrays {
    miller   {capacitors {CM3 CM2A CM2B} unit_max 0.5e-12}
    output   {capacitors {CM1A CM1B}     unit_max 0.5e-12}
    classab  {capacitors {CAB CAB2}      unit_max 1.2e-12}
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# The trim code is held at 3 until the calibration exists. The fixed leg
# is 5 units of 0.12 of the nominal reference, so code 3 gives 0.96 of it.
# The benches take the load and the bias of the targets above, and their
# frequency ranges from the unity-gain frequency and the pole that the
# sizer predicts at tt.

benches {
    trim             3
    n1               n1
    n2               {n2a n2b}
    gain_hz          0.1
    drive            50e-6
    classab_nets     {ds dr}
    selector_source  cs5
    tail_device      M100
    iq_device        M400
}

# ---------------------------------------------------------------------------
# Schematic of the top cell
# ---------------------------------------------------------------------------
# The top schematic places the symbols of the layout cells: the signal path
# from the input pair to the output stage in one row, each compensation
# array between the stages whose nodes it joins (Cm3, Cm2a and Cm2b from n1
# to out, n2a and n2b; CAB between n2a and n2b; Cm1a and Cm1b from gp and
# gn to out), the control in a row below with the bias at the left. The
# supplies, the bias lines and the trim code stand as labels.

schematic {
    signal  {hnmc_input_pair hnmc_folding hnmc_cap_miller hnmc_stage2 hnmc_cap_classab
             hnmc_stage3 hnmc_cap_output hnmc_output_stage}
    control {hnmc_bias hnmc_trim hnmc_resistors hnmc_selector hnmc_classab_mirror}
    labels  {vdd vss ibias pb pbt vcn nbs trim0 trim1 trim2}
}

# ---------------------------------------------------------------------------
# Floorplan of the top cell
# ---------------------------------------------------------------------------
# Stacks are placed left to right above and below one routing channel, the
# first cell of a stack next to the channel. Stage 1 lies on the left of the
# lower row, stages 2 and 3 in the middle and the output stage on the right.
# The capacitors lie along the upper row: Cm3 with Cm2a and Cm2b at the left
# end, its n1 plate taken down next to the gap between the folding stage and
# stage 2, the class-AB capacitors over the bias and the trim legs, and Cm1
# above stage 3, beside the class-AB control over the output stage. Stage 2
# is mirrored so that its ports face those of the folding stage, and the
# resistor row is turned so that its ports face the channel. Tracks are
# listed from the upper row down. Each of out, gp, gn, n2a and n2b has
# quiet neighbours: on the first layout the couplings from out to n2b and
# to gn cost the class-AB loop of the extracted netlist 15 and 7
# degrees at full source current at ff_cold. n1 lies between cs1 and fb,
# and inp and inn are a pair at the lower edge. drops names the place of
# the unit that takes a plate down, along the edge next to the channel.

floorplan {
    pitch      0.6
    clearance  1.5
    strip      2.5
    strap      2.0
    straps     {vdd vss}
    tracks {
        out trim2 trim1 trim0 ibias gp vref gn pb n2b vcn n2a nbs
        vsp ds cs5 dr vsn isp cs1 n1 fb fa inn inp
    }
    left   {inp inn ibias trim0 trim1 trim2}
    right  {out}
    labels {n1 n2a n2b gp gn ds dr cs5}
    above {
        {cells {hnmc_cap_miller} drops {hnmc_cap_miller {n1 last}}}
        {cells {hnmc_bias hnmc_trim} over hnmc_cap_classab}
        {cells {hnmc_cap_output}}
        {cells {hnmc_resistors hnmc_selector hnmc_classab_mirror} orient {hnmc_resistors 90}}
    }
    below {
        {cells {hnmc_input_pair}}
        {cells {hnmc_folding}}
        {cells {hnmc_stage2} orient {hnmc_stage2 h}}
        {cells {hnmc_stage3}}
        {cells {hnmc_output_stage}}
    }
}

# ---------------------------------------------------------------------------
# Class-AB loop gain
# ---------------------------------------------------------------------------
# Without the loop nothing but the levels of the high-impedance nodes n2a
# and n2b sets the idle current, so the loop is held against a disturbance
# of the whole idle current. Its residue may take 1 % of the target, a
# fifteenth of the trimmed idle-current row, which leaves the rest of the
# row to the calibration's half code step and to margin.

classab_loop {
    disturbance  1.0
    share        0.01
}

# ---------------------------------------------------------------------------
# Area budget (um2)
# ---------------------------------------------------------------------------
# Routing holds the rings, routing channels, straps and pins of the top cell.

area_budget {
    transistors  14000
    capacitors   11800
    resistors     1000
    routing       8200
}

# ---------------------------------------------------------------------------
# Layout cells
# ---------------------------------------------------------------------------
# Cuts of the device table that are drawn as cells of their own. The sizer
# copies their devices from the whole amplifier and makes ports of the nets
# they share with the rest of it. The selector is listed ds, dr, dr, ds, so
# that the row puts the two sides of the minimum about one centre.
# M300, M310, M9 and M172 would each be alone in a group, so each shares a
# row with devices of another size, as the wider switch M613 does. The sense
# mirror M570 and M580 sits beside the selector, whose gate vsp it drives.
# Each capacitor family is one array, its units placed column by column, so
# that the top plates on n1 of Cm3, Cm2a and Cm2b touch and join. The five
# resistors are one row of equal units, the two halves of each sense and
# reference drop placed about the middle with R590 there. Every
# unit keeps its own width and length, the units of a row line up at their
# gate contacts, and the end dummies take the size of the unit beside them.

layout_cells {
    hnmc_selector {
        devices {M510 M520 M500 M501 M570 M580}
        groups {
            selector {devices {M510 M500 M501 M520} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
            sense    {devices {M570 M580}           order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    hnmc_classab_mirror {
        devices {M503 M513 M504 M514 M502 M512}
        groups {
            mirror {devices {M503 M513 M504 M514 M502 M512} order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
        }
    }
    hnmc_stage2 {
        devices {M240 M250 M260 M270}
        groups {
            loads {devices {M270 M260} order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            pair  {devices {M240 M250} order common_centroid dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    hnmc_folding {
        devices {M160 M180 M130 M150 M170 M190}
        groups {
            mirror   {devices {M160 M180} order common_centroid dummies 1 dummy_net vdd ring ntap ring_net vdd}
            cascodes {devices {M130 M150} order interdigitated  dummies 1 dummy_net vss ring ptap ring_net vss}
            sinks    {devices {M170 M190} order interdigitated  dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    hnmc_stage3 {
        devices {M310 M320 M300 M330}
        groups {
            pmos {devices {M320 M310} order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            nmos {devices {M330 M300} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    hnmc_trim {
        devices {M600 M601 M602 M603 M611 M612 M613}
        groups {
            legs     {devices {M600 M603 M602 M601} order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
            switches {devices {M611 M612 M613}      order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
    hnmc_cap_miller {
        devices {CM2A CM3 CM2B}
        arrays {miller {capacitors {CM2A CM3 CM2B} rows 2}}
    }
    hnmc_cap_output {
        devices {CM1A CM1B}
        arrays {output {capacitors {CM1A CM1B} rows 2}}
    }
    hnmc_cap_classab {
        devices {CAB CAB2}
        arrays {classab {capacitors {CAB CAB2} rows 2}}
    }
    hnmc_resistors {
        devices {R560 R561 R590 R500 R501}
        rows {matched {resistors {R560 R500 R590 R501 R561} dummies 1 dummy_net vss ring ptap ring_net vss}}
    }
    hnmc_bias {
        devices {M5 M100 M7 M8 M171 M3 M4 M6 M530 M9 M172}
        groups {
            tail    {devices {M100 M5}         order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            pmirror {devices {M7 M8 M171}      order interdigitated dummies 1 dummy_net vdd ring ntap ring_net vdd}
            nmirror {devices {M530 M3 M6 M4}   order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
            diodes  {devices {M172 M9}         order interdigitated dummies 1 dummy_net vss ring ptap ring_net vss}
        }
    }
}
