* bench_tail_op.sp    operating point of the selector tail of bench_tail alone
vcs   cs    0    0.3
vbias bias  0    0.6
xm5   cs    bias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.control
op
let direct_margin_mv = 1000*(abs(@n.xm5.nsg13_lv_nmos[vds]) - abs(@n.xm5.nsg13_lv_nmos[vdss]))
print direct_margin_mv
.endc
.end
