* operating point of one PMOS for the gm/ID table check
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vtop top 0 1.32
vgs top g 0.5
vds top d 0.6
xm1 d g top top sg13_lv_pmos w=10u l=0.5u ng=1 m=1
.control
op
print @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[gds]
.endc
.end
