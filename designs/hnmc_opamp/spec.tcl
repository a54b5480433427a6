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
ugf             3.5e6
ibias           5e-6

# ---------------------------------------------------------------------------
# Stage budget
# ---------------------------------------------------------------------------

gm40            55e-6
cm3             2.5e-12
cm2             1.25e-12
cm1             2e-12
gm10            1.5e-3
gm30            0.9e-3
gm20            58e-6
iq              60e-6
supply_current  180e-6

# ---------------------------------------------------------------------------
# Cell targets
# ---------------------------------------------------------------------------

input_pair {
    id          2.5e-6
    gmid        26
    l           0.5
    vds         0.3
    max_finger  5.0
    min_units   4
}

output_stage {
    gmid        12.5
    l           0.3
    vds         0.6
    sense_ratio 4
    max_finger  5.0
}
