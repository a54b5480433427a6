* layout_mim.spice    schematic of the 2 x 2 MIM array case
.subckt layout_test_mim top bottom
XC1 top bottom cap_cmim w=10u l=10u m=1
XC2 top bottom cap_cmim w=10u l=10u m=1
XC3 top bottom cap_cmim w=10u l=10u m=1
XC4 top bottom cap_cmim w=10u l=10u m=1
.ends
