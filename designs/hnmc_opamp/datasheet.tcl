# ---------------------------------------------------------------------------
# datasheet.tcl    words of the hnmc_opamp datasheet
# ---------------------------------------------------------------------------

title {hnmc_opamp: 1.2 V four-stage class-AB operational amplifier}

summary {
hnmc_opamp is a four-stage operational amplifier for IHP SG13G2 at 1.2 V,
built from low-voltage devices without stacked cascodes. Its stages are
compensated by hybrid nested Miller capacitors, and its class-AB output
stage is biased by a feedback loop that holds the smaller of the two output
currents at a reference. A 3-bit code trims the idle current of the output
stage after the calibration has picked it.
}

# pin     direction  description
pins {
    vdd     supply   {positive supply, 1.08 to 1.32 V}
    vss     supply   {ground}
    inp     input    {non-inverting input}
    inn     input    {inverting input}
    out     output   {output, loaded by 10 kOhm in parallel with 10 pF returned to VDD/2}
    ibias   input    {reference current of 5 uA, sunk by the block, no power-down}
    trim0   input    {calibrated idle-current trim code, least significant bit}
    trim1   input    {calibrated idle-current trim code}
    trim2   input    {calibrated idle-current trim code, most significant bit}
}

conditions {
With the 10 kOhm returned to VSS instead, the phase margin misses its row
at ff_cold. The block has no power-down. While ibias carries no current,
it draws far more than its idle supply current, and it returns to idle
when the reference current returns.
}

trim {
The code on the trim pins is the one that the calibration picks at the
supply and temperature where the block runs. A code picked at another
supply or temperature is not covered by the trimmed_iq row and can miss it.
At ff_cold, codes 0 to 2 miss the phase_margin row and the follower
oscillates at code 0, so the trim pins must carry the calibrated code
whenever the output is in use.
}
