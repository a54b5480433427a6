* layout_caps.spice    schematic of the MIM array case
.subckt layout_test_caps top left right
XCA top left cap_cmim w=8u l=8u m=1
XCB1 top right cap_cmim w=8u l=8u m=1
XCB2 top right cap_cmim w=8u l=8u m=1
.ends
