* bench_onepole.sp    one-pole stand-ins with clamped output and known supply current
* Gain gm times 100 MOhm with its pole at 159 Hz. The output clamps 0.1 V
* above vss and 0.15 V below vdd. The supply draws 100 uA, the ibias pin
* returns through 10 kOhm and each trim pin through 1.2 MOhm.
.subckt bench_onepole vdd vss inp inn out ibias trim0 trim1 trim2 gm=100u
emid  mid   vss  vdd   vss  0.5
g1    mid   n1   inp   inn  {gm}
r1    n1    mid  100meg
c1    n1    mid  10p
bout  out   vss  v = max(0.1, min(v(vdd, vss) - 0.15, v(n1, vss)))
iq    vdd   vss  100u
rb    ibias vss  10k
rt0   trim0 vss  1.2meg
rt1   trim1 vss  1.2meg
rt2   trim2 vss  1.2meg
.ends

* gain of 0.5, so the open-loop gain never crosses 0 dB
.subckt bench_lowgain vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_onepole gm=5n
.ends
