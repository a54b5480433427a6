* study_common.inc    supplies, bias, trim code 3 and load
* ---------------------------------------------------------------------------
* ---------------------------------------------------------------------------
vdd  vdd   0 {vsup}
vss  vss   0 0
vcm  cm    0 {vsup/2}
ib   vdd   ibias 5u
vt0  trim0 0 {vsup}
vt1  trim1 0 {vsup}
vt2  trim2 0 0
rl   out   cm 10k
cl   out   cm 10p
.option gmin=1e-15
