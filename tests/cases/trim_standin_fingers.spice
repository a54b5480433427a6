* trim_standin_fingers.spice    stand-in with the output PMOS in two fingers and decoys
.subckt trim_standin vdd vss inp inn out ibias trim0 trim1 trim2
eout   out    vss    inp    vss    1
bgp    gp     vss    v = v(vdd) - 0.40 - 0.02 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd)
bgq    gq     vss    v = v(vdd)
XM400A out    gp     vdd    vdd    sg13_lv_pmos w=10u l=0.3u ng=1 m=1
XM400B out    gp     vdd    vdd    sg13_lv_pmos w=10u
+ l=0.3u ng=1 m=1
XM401  out    gq     vdd    vdd    sg13_lv_pmos w=10u l=0.3u ng=1 m=1
XM410  out    gp     vss    vss    sg13_lv_nmos w=1u l=1u ng=1 m=1
rbias  ibias  vss    100k
rrest  vdd    vss    10k
.ends
