* bench_hnmc.sp    four-stage HNMC stand-ins from ideal transconductors
* Every stage inverts. Cm3 is out to n1, Cm2 n2a to n1, Cm1 out to gp.
.subckt bench_hnmc vdd vss inp inn out ibias trim0 trim1 trim2 gm30=0.9m
emid  mid   vss  vdd   vss  0.5
g40   n1    mid  inp   inn  55u
r1    n1    mid  10meg
g30   n2a   mid  n1    mid  {gm30}
r2    n2a   mid  333k
g20   gp    mid  n2a   mid  58u
r3    gp    mid  1meg
g10   out   mid  gp    mid  1.5m
r4    out   mid  50k
cm3   out   n1   2.5p
cm2   n2a   n1   1.25p
cm1   out   gp   2p
iq    vdd   vss  180u
rb    ibias vss  10k
.ends

* gm30 halved
.subckt bench_hnmc_slow vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_hnmc gm30=0.45m
.ends
