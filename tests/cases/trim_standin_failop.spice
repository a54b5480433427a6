* trim_standin_failop.spice    stand-in whose operating point has no solution at code 5
.subckt trim_standin vdd vss inp inn out ibias trim0 trim1 trim2
eout   out    vss    inp    vss    1
bgp    gp     vss    v = v(vdd) - 0.40 - 0.02 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd)
XM400  out    gp     vdd    vdd    sg13_lv_pmos w=10u l=0.3u ng=1 m=1
rbias  ibias  vss    100k
rrest  vdd    vss    10k
* At code 5 the source draws 1 mA (1 + v^2) from a node held by 10 kOhm,
* which no voltage satisfies
rtrap  trap   vss    10k
btrap  trap   vss    i = v(trim0) * (v(vdd) - v(trim1)) * v(trim2) / (v(vdd) * v(vdd) * v(vdd)) * 1e-3 * (1 + v(trap) * v(trap))
.ends
