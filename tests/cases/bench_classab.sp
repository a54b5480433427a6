* bench_classab.sp    stand-ins with a class-AB idle-current loop
* The idle current iq, 60 uA per volt of node iq, follows the reference
* 0.60 + 0.12 code through an integrator and a pole at 200 kHz. The
* integrator gain rises by half at 40 uA of source current and triples at
* 40 uA of sink current. The main path is a one-pole follower amplifier.
.subckt bench_classab vdd vss inp inn out ibias trim0 trim1 trim2 gi=628.3u
emid  mid   vss  vdd   vss  0.5
g1    mid   n1   inp   inn  100u
r1    n1    mid  100meg
c1    n1    mid  10p
eout  drive mid  n1    mid  1
vout  drive out  0
hout  sense vss  vout  1e4
bref  ref   vss  v = 0.6 + 0.12*(v(trim0, vss) + 2*v(trim1, vss) + 4*v(trim2, vss))/v(vdd, vss)
bint  vss   int  i = gi*(v(ref) - v(iq))*(1 + 0.5*max(0, v(sense))/0.4 + 2*max(0, -v(sense))/0.4)
cint  int   vss  1n
rint  int   vss  1e12
g2    vss   iq   int   vss  1e-3
r2    iq    vss  1e3
c2    iq    vss  {1/(6.283185307*200e3*1e3)}
gq    vdd   vss  iq    vss  60u
iother vdd  vss  100u
rb    ibias vss  10k
rt0   trim0 vss  1.2meg
rt1   trim1 vss  1.2meg
rt2   trim2 vss  1.2meg
* selector tail: common source 0.3 V, tail source 0.05 V, VDSAT 0.12 V
vcs   cs    vss  0.3
vts   ts    vss  0.05
vsat  vdsat vss  0.12
.ends

* integrator gain an eighth of the pole, so the idle current never rings
.subckt bench_classab_damped vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_classab gi=157.1u
.ends
