* trim_standin_flat.spice    stand-in whose output PMOS ignores the code
.subckt trim_standin vdd vss inp inn out ibias trim0 trim1 trim2
eout   out    vss    inp    vss    1
bgp    gp     vss    v = v(vdd) - 0.40
XM400  out    gp     vdd    vdd    sg13_lv_pmos w=10u l=0.3u ng=1 m=1
rbias  ibias  vss    100k
rrest  vdd    vss    10k
.ends
