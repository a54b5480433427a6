* operating point of one NMOS for the gm/ID table check
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vgs g 0 0.5
vds d 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
.control
op
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gds]
.endc
.end
