* bench_follower.sp    one-pole stand-ins of the follower and rejection benches
* Gain 100 uS times 100 MOhm with its pole at 159 Hz, around a quiet 0.6 V
* node. The input difference carries an offset vos and the input-referred
* gains kdd of vdd, kss of vss and kcm of the input common mode. The stage
* current is clamped at irise and ifall, which sets the slew rate into 10 pF.
.subckt bench_follower vdd vss inp inn out ibias trim0 trim1 trim2 vos=0 kdd=0 kss=0 kcm=0
+ irise=1 ifall=1
vmid  mid   0    0.6
b1    mid   n1   i = max(-{ifall}, min({irise}, 100u*(v(inp) - v(inn) + {vos} + {kdd}*v(vdd)
+ + {kss}*v(vss) + {kcm}*(v(inp) + v(inn))/2)))
r1    n1    mid  100meg
c1    n1    mid  10p
eout  out   0    n1    0    1
iq    vdd   vss  100u
rb    ibias vss  10k
.ends

* input offset of +2.5 mV
.subckt bench_offset vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_follower vos=2.5m
.ends

* supply rejection of 60 dB from vdd and 80 dB from vss, input-referred
.subckt bench_supplied vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_follower kdd=1m kss=0.1m
.ends

* common-mode rejection of 70.46 dB
.subckt bench_common vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_follower kcm=0.3m
.ends

* falling slew of 0.1 V/us, 1 uA into 10 pF
.subckt bench_slowfall vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_follower ifall=1u
.ends

* rising slew of 0.1 V/us
.subckt bench_slowrise vdd vss inp inn out ibias trim0 trim1 trim2
x0 vdd vss inp inn out ibias trim0 trim1 trim2 bench_follower irise=1u
.ends

* output held at 0.6 V whatever the inputs and supplies do
.subckt bench_dead vdd vss inp inn out ibias trim0 trim1 trim2
vout  out   0    0.6
iq    vdd   vss  100u
rb    ibias vss  10k
.ends
