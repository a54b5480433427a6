* trim_standin.spice    ideal follower with a code-driven output PMOS
.subckt trim_standin vdd vss inp inn out ibias trim0 trim1 trim2
eout   out    vss    inp    vss    1
bgp    gp     vss    v = v(vdd) - 0.40 - 0.02 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd)
XM400  out    gp     vdd    vdd    sg13_lv_pmos w=10u l=0.3u ng=1 m=1
rbias  ibias  vss    100k
rrest  vdd    vss    10k
.ends
