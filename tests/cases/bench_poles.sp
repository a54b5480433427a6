* bench_poles.sp    three-pole stand-ins of the loop bench
* Gain 1e4 with poles at f1, f2 and f3, output resistance rout and input
* resistance rin from inn to the mid-supply node.
.subckt bench_poles vdd vss inp inn out ibias trim0 trim1 trim2 f1=100 f2=2e6 f3=20e6
+ rout=10 rin=1e15
emid  mid   vss  vdd   vss  0.5
g1    mid   n1   inp   inn  1e-2
r1    n1    mid  1e6
c1    n1    mid  {1/(6.283185307*f1*1e6)}
g2    mid   n2   n1    mid  1e-3
r2    n2    mid  1e3
c2    n2    mid  {1/(6.283185307*f2*1e3)}
g3    mid   n3   n2    mid  1e-3
r3    n3    mid  1e3
c3    n3    mid  {1/(6.283185307*f3*1e3)}
eout  drive mid  n3    mid  1
rout  drive out  {rout}
rin   inn   mid  {rin}
iq    vdd   vss  100u
rb    ibias vss  10k
.ends

* phase margin near 63 degrees
.subckt bench_stable vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_poles f2=2e6 f3=20e6
.ends

* phase past -180 degrees at the crossover
.subckt bench_unstable vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_poles f2=250e3 f3=250e3
.ends

* loaded on both sides of the probe, 1 kOhm out and 2 kOhm into inn
.subckt bench_loaded vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_poles f2=2e6 f3=20e6 rout=1e3 rin=2e3
.ends
