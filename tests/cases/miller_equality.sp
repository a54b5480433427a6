* miller_equality.sp    equality-sized HNMC and Miller stand-ins from ideal transconductors
* HNMC at equality in (6) with (7) at twice its bound: gm40 55 uS, Cm3 2.5 pF,
* Cm2 1.25 pF, Cm1 2 pF, gm10 0.924 mS, gm20 44 uS from (5), gm30 0.44 mS,
* cl 10.5 pF with the bench's 10 pF. Every stage inverts.
.subckt miller_equality_hnmc vdd vss inp inn out ibias trim0 trim1 trim2
emid  mid   vss  vdd   vss  0.5
g40   n1    mid  inp   inn  55u
r1    n1    mid  10meg
g30   n2    mid  n1    mid  0.44m
r2    n2    mid  333k
g20   gp    mid  n2    mid  44u
r3    gp    mid  1meg
g10   out   mid  gp    mid  0.924m
r4    out   mid  50k
cout  out   mid  0.5p
cm3   out   n1   2.5p
cm2   n2    n1   1.25p
cm1   out   gp   2p
rb    ibias vss  10k
.ends

* Miller at gm10/(2 cl) with the same gm10, input gm and cl: Cc = gm1/wt is
* 1.25 pF, and 11.8 kOhm in parallel with the 10 kOhm load gives the output
* stage a gain of 5.
.subckt miller_equality_miller vdd vss inp inn out ibias trim0 trim1 trim2
emid  mid   vss  vdd   vss  0.5
g1    n1    mid  inp   inn  55u
r1    n1    mid  10meg
c1    n1    mid  50f
g10   out   mid  n1    mid  0.924m
r4    out   mid  11.8k
cout  out   mid  0.5p
cc    out   n1   1.25p
rb    ibias vss  10k
.ends
