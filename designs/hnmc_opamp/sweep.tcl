# ---------------------------------------------------------------------------
# sweep.tcl    specifications that `make sweep` sizes around hnmc_opamp
# ---------------------------------------------------------------------------
# Each specification changes values of spec.tcl; a value inside a section
# is written SECTION.KEY. The loads run from 5 to 50 pF at the unity-gain
# target of hnmc_opamp, the unity-gain targets from 2 to 6 MHz at its
# 10 pF, and one specification takes the bias current down to 4 uA. A
# specification that expects to be refused fails the sweep when the sizer
# takes it.

specs {
    load_5p   {changes {load_c 5e-12}}
    load_10p  {changes {}}
    load_15p  {changes {load_c 15e-12}}
    load_20p  {changes {load_c 20e-12}}
    load_50p  {changes {load_c 50e-12}}
    ugf_2m    {changes {dimensioning.ugf 2.0e6}}
    ugf_3m    {changes {dimensioning.ugf 3.0e6}}
    ugf_4m    {changes {dimensioning.ugf 4.0e6}}
    ugf_5m    {changes {dimensioning.ugf 5.0e6}}
    ugf_6m    {changes {dimensioning.ugf 6.0e6}}
    bias_4u   {changes {ibias 4e-6}}
    load_1n   {changes {load_c 1e-9} expect refused}
}
