# ---------------------------------------------------------------------------
# mc_limits.toml    tight rows for the Monte Carlo tests
# ---------------------------------------------------------------------------
# The bounds are tight enough that a few samples fall outside them. The
# row trimmed_iq judges the same figure at one die and must not be taken.

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name   = "trimmed_iq"
figure = "trim.iq_error_pct"
max    = 99
unit   = "%"

[[spec]]
name    = "trimmed_iq_mismatch"
figure  = "trim.iq_error_pct"
max     = 1.0
unit    = "%"
samples = 30

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -0.5
max       = 0.5
unit      = "mV"
samples   = 30
statistic = "3sigma"
