* layout_row.spice    schematic of the rppd row case, dummies left out
.subckt layout_test_row a c vss
XRA a b vss rppd w=1u l=10u m=1 b=0
XRB b c vss rppd w=1u l=10u m=1 b=0
.ends
