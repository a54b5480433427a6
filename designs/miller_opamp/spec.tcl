# ---------------------------------------------------------------------------
# spec.tcl    design targets of miller_opamp
# ---------------------------------------------------------------------------
# The two-stage Miller reference of hnmc_opamp. Its output stage takes gm10
# of hnmc_opamp, its load is the same, and its Miller capacitor is solved
# for the phase margin that hnmc_opamp simulates at tt.

design          miller_opamp
topology        miller
vdd             1.2
load_c          10e-12
load_r          10e3
ibias           5e-6

reference {
    design      hnmc_opamp
    size        build/size/hnmc_opamp.tcl
    simulation  build/sim/hnmc_opamp.json
    corner      tt
    output      {M400 M410}
}

# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------
# Cc has no nulling resistor, as none of the Miller capacitors of hnmc_opamp
# has one. With gm1 some twenty times below gm10 its right-half-plane zero
# lies more than twenty times above the crossover, and the network counts
# it. The wiring on out is that of hnmc_opamp. The inner nodes get none,
# because the phase margin is matched on schematic simulations of both
# designs.

compensation {
    wiring_out    300e-15
    wiring_node   0
    cc_range      {0.2e-12 8e-12}
    steps         16
}

roles {
    inn     M1
    inp     M2
    tail    M5
    diode   M3
    mirror  M4
    output  M6
    load    M7
}

# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------
# A PMOS pair into an NMOS mirror drives the NMOS common-source output. The
# mirror takes the output device's length and gate voltage, so n1 rests at
# the gate voltage that the output current needs and the amplifier has no
# systematic offset. The PMOS bias diode sets the tail and the output load.

amplifier {
    ports {vdd vss inp inn out ibias}
    devices {
        M10  {model sg13_lv_nmos nets {d ibias g ibias s vss b vss} current {$ibias} gmid 15 l 2 vds 0.30 units 4 role bias}
        M11  {model sg13_lv_nmos nets {d pb g ibias s vss b vss} like M10 units 4 vds 0.65 role bias}
        M12  {model sg13_lv_pmos nets {d pb g pb s vdd b vdd} current {$i_M11} gmid 12 l 0.5 vds 0.50 units 2 role bias}

        M6   {model sg13_lv_nmos nets {d out g n1 s vss b vss} gm {$gm10 * $gm_scale} gmid 12.5 l 0.3 vds 0.6 role output}
        M7   {model sg13_lv_pmos nets {d out g pb s vdd b vdd} current {$i_M6} mirror M12 vds 0.6 role load}

        M5   {model sg13_lv_pmos nets {d s g pb s vdd b vdd} like M12 ratio 1 vds 0.25 role tail}
        M1   {model sg13_lv_pmos nets {d m g inn s s b s} current {$i_M5 / 2} gmid 25 l 0.5 vds 0.55 units 2 role input}
        M2   {model sg13_lv_pmos nets {d n1 g inp s s b s} like M1 ratio 1 vds 0.55 role input}
        M3   {model sg13_lv_nmos nets {d m g m s vss b vss} current {$i_M1} mirror M6 vds 0.40 role mirror}
        M4   {model sg13_lv_nmos nets {d n1 g m s vss b vss} like M3 ratio 1 vds 0.40 role mirror}

        CC   {model cap_cmim nets {c0 n1 c1 out} capacitance {$cc} role compensation}
    }
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

benches {
    only     {openloop loop}
    gain_hz  0.1
}
