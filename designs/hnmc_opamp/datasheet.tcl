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
    out     output   {output, loaded by 10 kOhm in parallel with 10 pF}
    ibias   input    {reference current of 5 uA, sunk by the block}
    trim0   input    {idle-current trim code, least significant bit}
    trim1   input    {idle-current trim code}
    trim2   input    {idle-current trim code, most significant bit}
}
