* one small NMOS at low current on the mismatch models
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
vd d 0 0.6
vg g 0 0.35
xm1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.control
op
let id = -i(vd)
print id
.endc
.end
