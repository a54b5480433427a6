* bench_tail.sp    class-AB stand-in with a kit NMOS as the selector tail
.subckt bench_tail vdd vss inp inn out ibias trim0 trim1 trim2
x0    vdd vss inp inn out ibias trim0 trim1 trim2 bench_classab
xm5   cs    bias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
vcs   cs    vss  0.3
vbias bias  vss  0.6
.ends
