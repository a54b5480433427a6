# ---------------------------------------------------------------------------
# amplifier.test    HNMC dimensioning, device table and network check
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require nester

set out build/test-amplifier
file delete -force $out
file mkdir $out
set corners [nester::util::corners signoff/hnmc_opamp.limits.toml]
set spec [nester::util::read_dict designs/hnmc_opamp/spec.tcl]
set pi [expr {acos(-1)}]

# tables of the locked corners, built only when missing
nester::gmid::ensure [nester::gmid::corner_tables signoff/hnmc_opamp.limits.toml]

proc near {a b tolerance} {
    return [expr {abs($a / double($b) - 1) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Dimensioning by hand
# ---------------------------------------------------------------------------

# gm40 55 uS at 3.5 MHz: Cm3 = 2.501 pF, cl = 12.801 pF, gm10 = 1.3 * 4 *
# cl * wt = 1.4642 mS, gm30 = 3 * gm10 * Cm3 / cl = 0.8582 mS, Cm2 = 1.2505
# pF, gm20 = 1.9 * gm10 * Cm1 * Cm2 / (2 cl Cm3) = 0.10866 mS
test amplifier-dimension-by-hand {} -body {
    set target [dict replace [dict get $spec dimensioning] ugf 3.5e6 margin_6 1.3 factor_5 1.9 \
        factor_7 3.0 cm3_over_cm2 2.0 cm1 2e-12 wiring_out 300e-15]
    set d [nester::amplifier::dimension [dict replace $spec dimensioning $target load_c 10e-12] 55e-6]
    list [near [dict get $d cm3] 2.5010e-12 1e-3] [near [dict get $d cl] 12.801e-12 1e-3] \
        [near [dict get $d gm10] 1.4642e-3 1e-3] [near [dict get $d gm30] 0.8582e-3 1e-3] \
        [near [dict get $d cm2] 1.2505e-12 1e-3] [near [dict get $d gm20] 0.10866e-3 1e-3]
} -result {1 1 1 1 1 1}

test amplifier-dimension-missing-key {} -body {
    set changed $spec
    dict unset changed dimensioning factor_7
    nester::amplifier::dimension $changed 55e-6
} -returnCodes error -result {spec has no dimensioning factor_7}

# (6) at equality gives a margin of 1, (7) at three times its bound a factor 3
test amplifier-rules-by-hand {} -body {
    set cl 12.8e-12
    set rules [nester::amplifier::rules \
        [dict create gm40 55e-6 gm30 [expr {3 * 1.126e-3 * 2.5 / 12.8}] gm20 58e-6 gm10 1.1264e-3] \
        [dict create cm1 2e-12 cm2 1.25e-12 cm3 2.5e-12] $cl]
    list [near [dict get $rules rule6_margin] 1.0 1e-3] [near [dict get $rules rule7_factor] 3.0 1e-3] \
        [near [dict get $rules rule5_left] [expr {58e-6 * 2.5 / (2 * 1.25e-12)}] 1e-9]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Passives against a second simulation
# ---------------------------------------------------------------------------

test amplifier-resistor-against-ngspice {} -body {
    set device [nester::amplifier::resistor R1 {p a m b} vss 17e3 1]
    set deck "* rppd check\n.lib cornerRES.lib res_typ\nv1 a 0 1\nxr1 a b 0 rppd w=1u l=[dict get $device l]u b=0 m=1\n"
    append deck "v2 b 0 0\n.control\nop\nlet r = 1 / abs(i(v1))\nprint r\n.endc\n.end\n"
    set r [dict get [nester::spice::run test-amplifier-rppd $deck -expect r] r]
    puts [format "rppd of l %s um: sizer 17000 Ohm, ngspice %.0f Ohm" [dict get $device l] $r]
    near $r 17e3 0.02
} -result 1

test amplifier-capacitor-against-ngspice {} -body {
    set device [nester::amplifier::capacitor C1 {c0 a c1 b} 1.2e-12]
    set deck "* cmim check\n.lib cornerCAP.lib cap_typ\nv1 a 0 dc 0 ac 1\n"
    append deck "xc1 a 0 cap_cmim w=[dict get $device w]u l=[dict get $device l]u m=1\n"
    append deck ".control\nac lin 1 1e6 1e6\nlet c = abs(i(v1)) / (2 * pi * 1e6)\nprint c\n.endc\n.end\n"
    set c [dict get [nester::spice::run test-amplifier-cmim $deck -expect c] c]
    puts [format "cap_cmim of %s um: sizer %.4g F, ngspice %.4g F" [dict get $device w] [dict get $device c] $c]
    list [near $c 1.2e-12 0.01] [near $c [dict get $device c] 0.005]
} -result {1 1}

# 1.35 pF needs a side of 29.9 um, 1.36 pF one of 30.1 um, past the 30 um
# that Magic's generator draws
test amplifier-capacitor-too-large {} -body {
    list [dict get [nester::amplifier::capacitor C1 {c0 a c1 b} 1.35e-12] w] \
        [catch {nester::amplifier::capacitor C1 {c0 a c1 b} 1.36e-12} message] $message
} -result {29.9 1 {C1: a square of 30.1 um for 1.36e-12 F is outside 7.0 to 30.0 um}}

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------

proc targets {args} {
    set devices {}
    foreach {name value} $args {
        dict set devices $name [dict create model cap_cmim c0 a c1 $name c_target $value role compensation]
    }
    return $devices
}

test amplifier-arrays-one-unit {} -body {
    set devices [nester::amplifier::arrays {family {capacitors CA unit_max 1e-12}} [targets CA 0.5e-12]]
    lmap key {units w l array} { dict get $devices CA $key }
} -result {1 18.2 18.2 family}

# A unit of 1 pF is 25.8 um square, 1.00259 pF by the area and edge terms.
# 2.1 pF takes the nearest count, 2 units, 4.52 % under; 1 pF one unit.
test amplifier-arrays-ratio-rounded {} -body {
    set devices [nester::amplifier::arrays {family {capacitors {CA CB} unit_max 1e-12}} \
        [targets CA 2.1e-12 CB 1.0e-12]]
    list [dict get $devices CA units] [dict get $devices CA w] [dict get $devices CA deviation_pct] \
        [dict get $devices CB units] [dict get $devices CB deviation_pct] \
        [expr {abs([dict get $devices CA c] / 2.00518e-12 - 1) < 1e-4}]
} -result {2 25.8 -4.52 1 0.26 1}

# The least capacitor is split into as few parts as keep each at most
# unit_max, either order of listing
test amplifier-arrays-parts-at-limit {} -body {
    lmap {most order} {0.5e-12 {CA CB} 0.4999e-12 {CA CB} 0.5e-12 {CB CA}} {
        set devices [nester::amplifier::arrays [dict create family [dict create capacitors $order unit_max $most]] \
            [targets CA 1e-12 CB 3e-12]]
        list [dict get $devices CA units] [dict get $devices CB units]
    }
} -result {{2 6} {3 9} {2 6}}

# A capacitor in no family is one square up to 30 um, 1.3548 pF, and past
# that an array of its own
test amplifier-drawn-lone-capacitors {} -body {
    set devices [nester::amplifier::drawn [targets CA 1.3548e-12 CB 1.3549e-12 CC 2.0e-12] {}]
    lmap name {CA CB CC} { list [dict get $devices $name units] [dict get $devices $name w] }
} -result {{1 30.0} {2 21.2} {2 25.8}}

test amplifier-arrays-missing-device {} -body {
    nester::amplifier::arrays {family {capacitors {CA CX} unit_max 1e-12}} [targets CA 1e-12]
} -returnCodes error -result {capacitor array family: no device CX}

test amplifier-arrays-garbled-unit {} -body {
    nester::amplifier::arrays {family {capacitors CA unit_max 1pF}} [targets CA 1e-12]
} -returnCodes error -result {capacitor array family: unit_max '1pF' is not a capacitance}

test amplifier-arrays-no-unit {} -body {
    nester::amplifier::arrays {family {capacitors CA}} [targets CA 1e-12]
} -returnCodes error -result {capacitor array family needs capacitors and unit_max}

test amplifier-arrays-twice {} -body {
    nester::amplifier::arrays {one {capacitors CA unit_max 1e-12} two {capacitors CA unit_max 1e-12}} \
        [targets CA 1e-12]
} -returnCodes error -result {capacitor array two: CA is in one already}

test amplifier-arrays-not-capacitor {} -body {
    nester::amplifier::arrays {family {capacitors M1 unit_max 1e-12}} {M1 {model sg13_lv_nmos}}
} -returnCodes error -result {capacitor array family: M1 is not a cap_cmim}

test amplifier-resistor-too-short {} -body {
    nester::amplifier::resistor R1 {p a m b} vss 100 1
} -returnCodes error -match glob -result {R1: 100 Ohm needs under 0.5 um of rppd}

# ---------------------------------------------------------------------------
# Mismatch budget by hand
# ---------------------------------------------------------------------------

# Two 1 x 1 um NMOS at gm/ID 10: sqrt(2 ((10 * 3.9 mV)^2 + 0.5 %^2)) = 5.56 %
test amplifier-pair-sigma-by-hand {} -body {
    set device {model sg13_lv_nmos units 1 w 1 l 1 gmid 10}
    near [nester::amplifier::pair_sigma $device $device] 0.05561 1e-3
} -result 1

# Four times the area halves it
test amplifier-pair-sigma-area {} -body {
    set small {model sg13_lv_pmos units 1 w 1 l 1 gmid 20}
    set large {model sg13_lv_pmos units 4 w 1 l 1 gmid 20}
    near [nester::amplifier::pair_sigma $large $large] [expr {[nester::amplifier::pair_sigma $small $small] / 2}] 1e-9
} -result 1

# Target 60 uA at code 3, sigma 4 %: the highest code reaches 12/8 of the
# idle current less 14 %, so 46.5 uA just reaches it and 46.4 uA does not;
# the lowest code brings 5/8 of it plus 14 % down, so 84.2 uA just comes
# down and 84.3 uA does not
test amplifier-reach-edges {} -body {
    set result {}
    foreach iq {46.6e-6 46.4e-6 84.2e-6 84.3e-6} {
        lassign [nester::amplifier::reach [dict create c [dict create iq_a $iq]] 60e-6 0.04 3] rows misses
        lappend result [llength $misses]
    }
    set result
} -result {0 1 0 1}

test amplifier-reach-names-corner {} -body {
    lassign [nester::amplifier::reach {a {iq_a 60e-6} b {iq_a 40e-6}} 60e-6 0.04 3] rows misses
    set misses
} -result {{b cannot reach the target from 40.0 uA 14.0 % low}}

test amplifier-reach-either-order {} -body {
    lassign [nester::amplifier::reach {b {iq_a 40e-6} a {iq_a 60e-6}} 60e-6 0.04 3] rows misses
    set misses
} -result {{b cannot reach the target from 40.0 uA 14.0 % low}}

# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------

test amplifier-value-negative {} -body {
    nester::amplifier::value M1 {$a - $b} {a 1 b 2}
} -returnCodes error -result {M1: '$a - $b' gives -1, not a positive number}

test amplifier-value-unknown {} -body {
    nester::amplifier::value M1 {$missing} {a 1}
} -returnCodes error -match glob -result {M1: cannot evaluate '$missing': *}

test amplifier-like-before-partner {} -body {
    nester::amplifier::size_devices {
        M2 {model sg13_lv_nmos nets {d a g b s vss b vss} like M1 units 1 vds 0.3}
    } {} $corners
} -returnCodes error -result {M2: partner M1 is not sized before it}

test amplifier-unknown-model {} -body {
    nester::amplifier::size_devices {
        M1 {model nokit_nmos nets {d a g b s vss b vss} current 1e-6 gmid 15 l 1 vds 0.3}
    } {} $corners
} -returnCodes error -result {M1: unknown model 'nokit_nmos'}

test amplifier-like-ratio-and-mirror {} -body {
    set devices [nester::amplifier::size_devices {
        M1 {model sg13_lv_nmos nets {d a g a s vss b vss} current 2e-6 gmid 15 l 2 vds 0.35 units 2}
        M2 {model sg13_lv_nmos nets {d b g a s vss b vss} like M1 ratio 2 vds 0.35}
        M3 {model sg13_lv_nmos nets {d c g a s vss b vss} current 3e-6 mirror M1 vds 0.35}
    } {} $corners]
    list [dict get $devices M2 units] [dict get $devices M2 w] [dict get $devices M1 w] \
        [near [dict get $devices M2 id] 4e-6 0.01] [near [dict get $devices M3 id] 3e-6 0.01] \
        [dict get $devices M3 l] [near [dict get $devices M3 vgs] [dict get $devices M1 vgs] 0.01]
} -match glob -result {4 * * 1 1 2 1}

# A device like another with a current takes the partner's fingers that
# carry it nearest: 3.1 uA from fingers of 0.5 uA is 6 of them, 0.1 uA one
test amplifier-like-current {} -body {
    set devices [nester::amplifier::size_devices {
        M1 {model sg13_lv_nmos nets {d a g a s vss b vss} current 2e-6 gmid 15 l 2 vds 0.35 units 4}
        M2 {model sg13_lv_nmos nets {d b g a s vss b vss} like M1 current {3.1e-6} vds 0.35}
        M3 {model sg13_lv_nmos nets {d c g a s vss b vss} like M1 current {0.1e-6} vds 0.35}
    } {} $corners]
    list [dict get $devices M2 units] [dict get $devices M3 units] \
        [expr {[dict get $devices M2 w] == [dict get $devices M1 w]}]
} -result {6 1 1}

test amplifier-like-ratio-fraction {} -body {
    nester::amplifier::size_devices {
        M1 {model sg13_lv_nmos nets {d a g a s vss b vss} current 2e-6 gmid 15 l 2 vds 0.35 units 2}
        M2 {model sg13_lv_nmos nets {d b g a s vss b vss} like M1 ratio 0.75 vds 0.35}
    } {} $corners
} -returnCodes error -result {M2: ratio 0.75 of M1 gives 1.5 fingers}

# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------

proc network_case {} {
    return [dict create gm40 55e-6 go1 [expr {55e-6 / 300}] c1 150e-15 \
        gm240 450e-6 gm250 450e-6 go2a 15e-6 go2b 15e-6 c2a 150e-15 c2b 150e-15 \
        gm300 29e-6 gm310 29e-6 go3p 1e-6 go3n 1e-6 cgp 150e-15 cgn 150e-15 \
        gm400 750e-6 gm410 750e-6 go4 10e-6 cout 100e-15 \
        cm1a 1e-12 cm1b 1e-12 cm2a 0.625e-12 cm2b 0.625e-12 cm3 2.5e-12 rl 10e3 cl 10e-12]
}

# DC gain 300 * (30 * 29 * 750 + 30 * 29 * 750) / (10 + 100) uS, that is
# 300 * 11864 = 3.559e6 or 131.03 dB; the UGF lies near gm40 / (2 pi Cm3),
# 3.50 MHz, when the inner poles are well above it.
test network-by-hand {} -body {
    set stage [network_case]
    set cramped [dict replace $stage cm3 1.25e-12]
    set unstable [dict replace $stage cm3 0.4e-12]
    set figures [nester::network::evaluate [dict create nominal $stage halved $cramped unstable $unstable]]
    set nominal [dict get $figures nominal]
    puts "network by hand: [dict get $nominal gain_db] dB, [dict get $nominal ugf_hz] Hz,\
        [dict get $nominal phase_margin_deg] deg; Cm3 halved\
        [dict get $figures halved phase_margin_deg] deg; Cm3 at 0.4 pF\
        [dict get $figures unstable phase_margin_deg] deg"
    list [expr {abs([dict get $nominal gain_db] - 131.03) < 0.1}] \
        [near [dict get $nominal ugf_hz] 3.50e6 0.10] \
        [expr {[dict get $nominal phase_margin_deg] > 55}] \
        [expr {[dict get $figures halved phase_margin_deg] < 30}] \
        [expr {[dict get $figures unstable phase_margin_deg] < 0}]
} -result {1 1 1 1 1}

# A decade below gm30 / (2 pi Cm3), at 5.73 MHz, the two nodal equations
# with out forced to 1, n2a = n2b = n2,
#   jw Cm3 (n1 - 1) + 2 jw Cm2a (n1 - n2) + (go1 + jw c1) n1 = 0
#   gm240 n1 + (go2a + jw c2a) n2 + jw Cm2a (n2 - n1) = 0
# give |n2| = 5.10 dB, below the 6.02 dB of Cm3/Cm2 because the stage-2
# gain there is only about 14.
test network-midband-by-hand {} -body {
    set pole [dict get [nester::network::poles [dict create case [network_case]]] case]
    puts "network mid-band by hand: [dict get $pole midband_db] dB"
    expr {abs([dict get $pole midband_db] - 5.10) < 0.1}
} -result 1

# The folded stage 1 with its inner nodes much faster than the loop (gm of
# 1 S at the cascodes and the diode, no capacitance there) gives the same
# gain and unity-gain frequency as one transconductor gm40.
test network-folded-fast-equals-single {} -body {
    set single [network_case]
    set folded [dict merge $single {gm130 1 gm150 1 gm160 1 gm180 1 cfa 0 cfb 0 cdm 0}]
    set figures [nester::network::evaluate [dict create single $single folded $folded]]
    list [expr {abs([dict get $figures folded gain_db] - [dict get $figures single gain_db]) < 0.01}] \
        [near [dict get $figures folded ugf_hz] [dict get $figures single ugf_hz] 0.01] \
        [expr {abs([dict get $figures folded phase_margin_deg] - [dict get $figures single phase_margin_deg]) < 0.2}]
} -result {1 1 1}

# 300 fF on fa and fb and 100 fF on dm at 50 uS: a pole at 26.5 MHz in the
# direct path and two (26.5 and 79.6 MHz with gm160 at 50 uS) in the mirror
# path. At the 3.5 MHz crossover the mean lag of the two paths is
# (7.5 + 7.5 + 2.5) / 2, about 8.8 degrees, which the phase margin loses
# within a few degrees (the crossover moves too).
test network-folded-node-lag-by-hand {} -body {
    set single [network_case]
    set folded [dict merge $single {gm130 50e-6 gm150 50e-6 gm160 50e-6 gm180 50e-6 cfa 300e-15 cfb 300e-15 cdm 100e-15}]
    set figures [nester::network::evaluate [dict create single $single folded $folded]]
    set lost [expr {[dict get $figures single phase_margin_deg] - [dict get $figures folded phase_margin_deg]}]
    puts "folded stage 1: the network loses [format %.2f $lost] degrees, about 8.8 by the estimate above"
    expr {$lost > 6 && $lost < 12}
} -result 1

test network-folded-key-missing {} -body {
    nester::network::deck bad [dict merge [network_case] {gm130 50e-6 gm150 50e-6 gm160 50e-6 gm180 50e-6 cfa 0 cfb 0}]
} -returnCodes error -result {network bad: no cdm}

test network-node-capacitance-negative {} -body {
    nester::network::deck bad [dict replace [network_case] c1 -1e-15]
} -returnCodes error -result {network bad: c1 '-1e-15' is not a number of zero or more}

test network-zero-miller-refused {} -body {
    nester::network::deck bad [dict replace [network_case] cm2a 0]
} -returnCodes error -result {network bad: cm2a '0' is not a positive number}

# The cascode M1 puts its gate capacitance on its source fa, the input M2
# only on its gate; drains add nothing
test amplifier-node-capacitance-cascode-source {} -body {
    set devices {M1 {d n1 g vcn s fa} M2 {d fa g inp s cs1}}
    set figures {M1 {cgg 80e-15} M2 {cgg 90e-15}}
    lmap node {fa inp n1} {
        format %.3g [expr {1e15 * [nester::amplifier::node_capacitance $node $devices $figures 5e-15]}]
    }
} -result {85 95 5}

test network-missing-key {} -body {
    set stage [network_case]
    dict unset stage go3n
    nester::network::deck bad $stage
} -returnCodes error -result {network bad: no go3n}

test network-garbled-key {} -body {
    nester::network::deck bad [dict replace [network_case] cm3 2.5p]
} -returnCodes error -result {network bad: cm3 '2.5p' is not a positive number}

# ---------------------------------------------------------------------------
# Whole amplifier
# ---------------------------------------------------------------------------

nester::cmd_size hnmc_opamp -out $out/hnmc_opamp.tcl
set sizing [nester::util::read_dict $out/hnmc_opamp.tcl]
set devices [dict get $sizing cells hnmc_opamp devices]

test amplifier-every-corner-predicted {} -body {
    lsort [dict keys [dict get $sizing predicted]]
} -result [lsort {tt ss_hot ss_cold ff_cold sf_cold fs_hot}]

test amplifier-margins-at-three-currents {} -body {
    set low 1000
    dict for {corner figures} [dict get $sizing predicted] {
        foreach scale {0.85 1.0 1.15} {
            set low [expr {min($low, [dict get $figures margins $scale])}]
        }
    }
    expr {$low >= [dict get $spec dimensioning pm_min]}
} -result 1

# Cm3 halved after sizing: the network check refuses the design and names
# the corner
# Below the table's lowest VGS (which the refusal names) the selector's
# current falls from the current there by exp(gm/ID dV); 50 mV under it at
# gm/ID g that is exp(-0.05 g) of it, and above the table's top it is
# still refused
test amplifier-current-below-table {} -body {
    set device [dict get $devices M510]
    set tt [lindex $corners 0]
    set vds [dict get $device vds_table]
    catch {nester::gmid::lookup sg13_lv_nmos tt 27 1 $vds vgs 0.001} message failure
    set low [lindex [dict get $failure -errorcode] end]
    set point [nester::gmid::lookup sg13_lv_nmos tt 27 1 $vds vgs $low]
    set at_low [expr {[dict get $point idw] * [dict get $device table_w]}]
    set below [nester::amplifier::current_at $device $tt [expr {$low - 0.05}] $vds]
    set hand [expr {$at_low * exp(-0.05 * [dict get $point gmid])}]
    list [near $below $hand 1e-9] [expr {$below < $at_low}] \
        [catch {nester::amplifier::current_at $device $tt 1.5 $vds}]
} -result {1 1 1}

# The benches take the load and the bias of the targets and the frequency
# hints of the predictions at tt; a benches section that gives one of them
# is refused
test amplifier-bench-settings {} -body {
    set settings [nester::amplifier::bench_settings $spec {tt {ugf_hz 5.1e6 pole_hz 8.7e7}}]
    list [dict get $settings load_c] [dict get $settings ibias] [dict get $settings ugf] \
        [dict get $settings pole] [dict get $settings trim]
} -result {10e-12 5e-6 5.1e+06 8.7e+07 3}

test amplifier-bench-settings-twice {} -body {
    set changed $spec
    dict set changed benches load_c 5e-12
    nester::amplifier::bench_settings $changed {tt {ugf_hz 5.1e6 pole_hz 8.7e7}}
} -returnCodes error -result {spec benches gives load_c, which the benches take from the design targets and the sizing}

test amplifier-bench-settings-no-prediction {} -body {
    nester::amplifier::bench_settings $spec {ss_hot {ugf_hz 5.1e6 pole_hz 8.7e7}}
} -returnCodes error -result {no ugf_hz predicted at tt for the benches}

test amplifier-halved-cm3-refused {} -body {
    set changed $devices
    dict set changed CM3 c [expr {[dict get $devices CM3 c] / 2}]
    lassign [nester::amplifier::evaluate $spec $changed $corners] predicted low
    list [llength $low] [regexp {degrees at tt with the idle current at 0.85} [join $low]]
} -result {18 1}

test amplifier-sense-copies {} -body {
    list [expr {[dict get $devices M400 units] == 4 * [dict get $devices M560 units]}] \
        [expr {[dict get $devices M410 units] == 4 * [dict get $devices M590 units]}] \
        [dict get $devices M560 d] [dict get $devices M590 d] [dict get $devices M110 d]
} -result {1 1 isp vsn fa}

# The rules and the network take the drawn capacitors
test amplifier-drawn-capacitors {} -body {
    set cm3 [dict get $sizing dimensioning cm3]
    set cm2 [dict get $sizing dimensioning cm2]
    list [expr {abs($cm3 / [dict get $devices CM3 c] - 1) < 1e-3}] \
        [expr {abs($cm2 / ([dict get $devices CM2A c] + [dict get $devices CM2B c]) - 1) < 1e-3}] \
        [dict get $devices CM3 units] [dict get $devices CM2A units] \
        [expr {[dict get $devices CM3 w] == [dict get $devices CM2A w]}]
} -result {1 1 4 1 1}

test amplifier-trim-legs {} -body {
    lmap name {M600 M601 M602 M603} { dict get $devices $name units }
} -result {5 1 2 4}

cleanupTests
