* study_oppoint.sp    operating point and VDS - VDSAT of every device
* ---------------------------------------------------------------------------
* Unity-gain follower at VDD/2. margin_mv is |VDS| - |VDSAT| of each device.
* ---------------------------------------------------------------------------
.include corner.inc
.include hnmc_opamp_study.sp
.include study_common.inc
x1 vdd vss cm inn out ibias trim0 trim1 trim2 hnmc_opamp
vfb out inn 0
.control
op
foreach n n1 n2a n2b gp gn fa fb cs1 vcn vsp vsn vref cs5 ds dr isp pb pbt
  let vv=v(x1.$n)
  echo "NODE $n=$&vv"
end
let id_xm3=@n.x1.xm3.nsg13_lv_nmos[ids]*1e6
let gm_xm3=@n.x1.xm3.nsg13_lv_nmos[gm]*1e6
let vds_xm3=@n.x1.xm3.nsg13_lv_nmos[vds]
let vdss_xm3=@n.x1.xm3.nsg13_lv_nmos[vdss]
let gmid_xm3=gm_xm3/id_xm3
let mg_xm3=(abs(vds_xm3)-abs(vdss_xm3))*1e3
echo "OP xm3 id_ua=$&id_xm3 gm_us=$&gm_xm3 gmid=$&gmid_xm3 vds=$&vds_xm3 vdsat=$&vdss_xm3 margin_mv=$&mg_xm3"
let id_xm4=@n.x1.xm4.nsg13_lv_nmos[ids]*1e6
let gm_xm4=@n.x1.xm4.nsg13_lv_nmos[gm]*1e6
let vds_xm4=@n.x1.xm4.nsg13_lv_nmos[vds]
let vdss_xm4=@n.x1.xm4.nsg13_lv_nmos[vdss]
let gmid_xm4=gm_xm4/id_xm4
let mg_xm4=(abs(vds_xm4)-abs(vdss_xm4))*1e3
echo "OP xm4 id_ua=$&id_xm4 gm_us=$&gm_xm4 gmid=$&gmid_xm4 vds=$&vds_xm4 vdsat=$&vdss_xm4 margin_mv=$&mg_xm4"
let id_xm5=@n.x1.xm5.nsg13_lv_pmos[ids]*1e6
let gm_xm5=@n.x1.xm5.nsg13_lv_pmos[gm]*1e6
let vds_xm5=@n.x1.xm5.nsg13_lv_pmos[vds]
let vdss_xm5=@n.x1.xm5.nsg13_lv_pmos[vdss]
let gmid_xm5=gm_xm5/id_xm5
let mg_xm5=(abs(vds_xm5)-abs(vdss_xm5))*1e3
echo "OP xm5 id_ua=$&id_xm5 gm_us=$&gm_xm5 gmid=$&gmid_xm5 vds=$&vds_xm5 vdsat=$&vdss_xm5 margin_mv=$&mg_xm5"
let id_xm6=@n.x1.xm6.nsg13_lv_nmos[ids]*1e6
let gm_xm6=@n.x1.xm6.nsg13_lv_nmos[gm]*1e6
let vds_xm6=@n.x1.xm6.nsg13_lv_nmos[vds]
let vdss_xm6=@n.x1.xm6.nsg13_lv_nmos[vdss]
let gmid_xm6=gm_xm6/id_xm6
let mg_xm6=(abs(vds_xm6)-abs(vdss_xm6))*1e3
echo "OP xm6 id_ua=$&id_xm6 gm_us=$&gm_xm6 gmid=$&gmid_xm6 vds=$&vds_xm6 vdsat=$&vdss_xm6 margin_mv=$&mg_xm6"
let id_xm7=@n.x1.xm7.nsg13_lv_pmos[ids]*1e6
let gm_xm7=@n.x1.xm7.nsg13_lv_pmos[gm]*1e6
let vds_xm7=@n.x1.xm7.nsg13_lv_pmos[vds]
let vdss_xm7=@n.x1.xm7.nsg13_lv_pmos[vdss]
let gmid_xm7=gm_xm7/id_xm7
let mg_xm7=(abs(vds_xm7)-abs(vdss_xm7))*1e3
echo "OP xm7 id_ua=$&id_xm7 gm_us=$&gm_xm7 gmid=$&gmid_xm7 vds=$&vds_xm7 vdsat=$&vdss_xm7 margin_mv=$&mg_xm7"
let id_xm8=@n.x1.xm8.nsg13_lv_pmos[ids]*1e6
let gm_xm8=@n.x1.xm8.nsg13_lv_pmos[gm]*1e6
let vds_xm8=@n.x1.xm8.nsg13_lv_pmos[vds]
let vdss_xm8=@n.x1.xm8.nsg13_lv_pmos[vdss]
let gmid_xm8=gm_xm8/id_xm8
let mg_xm8=(abs(vds_xm8)-abs(vdss_xm8))*1e3
echo "OP xm8 id_ua=$&id_xm8 gm_us=$&gm_xm8 gmid=$&gmid_xm8 vds=$&vds_xm8 vdsat=$&vdss_xm8 margin_mv=$&mg_xm8"
let id_xm9=@n.x1.xm9.nsg13_lv_nmos[ids]*1e6
let gm_xm9=@n.x1.xm9.nsg13_lv_nmos[gm]*1e6
let vds_xm9=@n.x1.xm9.nsg13_lv_nmos[vds]
let vdss_xm9=@n.x1.xm9.nsg13_lv_nmos[vdss]
let gmid_xm9=gm_xm9/id_xm9
let mg_xm9=(abs(vds_xm9)-abs(vdss_xm9))*1e3
echo "OP xm9 id_ua=$&id_xm9 gm_us=$&gm_xm9 gmid=$&gmid_xm9 vds=$&vds_xm9 vdsat=$&vdss_xm9 margin_mv=$&mg_xm9"
let id_xm100=@n.x1.xm100.nsg13_lv_pmos[ids]*1e6
let gm_xm100=@n.x1.xm100.nsg13_lv_pmos[gm]*1e6
let vds_xm100=@n.x1.xm100.nsg13_lv_pmos[vds]
let vdss_xm100=@n.x1.xm100.nsg13_lv_pmos[vdss]
let gmid_xm100=gm_xm100/id_xm100
let mg_xm100=(abs(vds_xm100)-abs(vdss_xm100))*1e3
echo "OP xm100 id_ua=$&id_xm100 gm_us=$&gm_xm100 gmid=$&gmid_xm100 vds=$&vds_xm100 vdsat=$&vdss_xm100 margin_mv=$&mg_xm100"
let id_xm110=@n.x1.xm110.nsg13_lv_pmos[ids]*1e6
let gm_xm110=@n.x1.xm110.nsg13_lv_pmos[gm]*1e6
let vds_xm110=@n.x1.xm110.nsg13_lv_pmos[vds]
let vdss_xm110=@n.x1.xm110.nsg13_lv_pmos[vdss]
let gmid_xm110=gm_xm110/id_xm110
let mg_xm110=(abs(vds_xm110)-abs(vdss_xm110))*1e3
echo "OP xm110 id_ua=$&id_xm110 gm_us=$&gm_xm110 gmid=$&gmid_xm110 vds=$&vds_xm110 vdsat=$&vdss_xm110 margin_mv=$&mg_xm110"
let id_xm120=@n.x1.xm120.nsg13_lv_pmos[ids]*1e6
let gm_xm120=@n.x1.xm120.nsg13_lv_pmos[gm]*1e6
let vds_xm120=@n.x1.xm120.nsg13_lv_pmos[vds]
let vdss_xm120=@n.x1.xm120.nsg13_lv_pmos[vdss]
let gmid_xm120=gm_xm120/id_xm120
let mg_xm120=(abs(vds_xm120)-abs(vdss_xm120))*1e3
echo "OP xm120 id_ua=$&id_xm120 gm_us=$&gm_xm120 gmid=$&gmid_xm120 vds=$&vds_xm120 vdsat=$&vdss_xm120 margin_mv=$&mg_xm120"
let id_xm170=@n.x1.xm170.nsg13_lv_nmos[ids]*1e6
let gm_xm170=@n.x1.xm170.nsg13_lv_nmos[gm]*1e6
let vds_xm170=@n.x1.xm170.nsg13_lv_nmos[vds]
let vdss_xm170=@n.x1.xm170.nsg13_lv_nmos[vdss]
let gmid_xm170=gm_xm170/id_xm170
let mg_xm170=(abs(vds_xm170)-abs(vdss_xm170))*1e3
echo "OP xm170 id_ua=$&id_xm170 gm_us=$&gm_xm170 gmid=$&gmid_xm170 vds=$&vds_xm170 vdsat=$&vdss_xm170 margin_mv=$&mg_xm170"
let id_xm190=@n.x1.xm190.nsg13_lv_nmos[ids]*1e6
let gm_xm190=@n.x1.xm190.nsg13_lv_nmos[gm]*1e6
let vds_xm190=@n.x1.xm190.nsg13_lv_nmos[vds]
let vdss_xm190=@n.x1.xm190.nsg13_lv_nmos[vdss]
let gmid_xm190=gm_xm190/id_xm190
let mg_xm190=(abs(vds_xm190)-abs(vdss_xm190))*1e3
echo "OP xm190 id_ua=$&id_xm190 gm_us=$&gm_xm190 gmid=$&gmid_xm190 vds=$&vds_xm190 vdsat=$&vdss_xm190 margin_mv=$&mg_xm190"
let id_xm130=@n.x1.xm130.nsg13_lv_nmos[ids]*1e6
let gm_xm130=@n.x1.xm130.nsg13_lv_nmos[gm]*1e6
let vds_xm130=@n.x1.xm130.nsg13_lv_nmos[vds]
let vdss_xm130=@n.x1.xm130.nsg13_lv_nmos[vdss]
let gmid_xm130=gm_xm130/id_xm130
let mg_xm130=(abs(vds_xm130)-abs(vdss_xm130))*1e3
echo "OP xm130 id_ua=$&id_xm130 gm_us=$&gm_xm130 gmid=$&gmid_xm130 vds=$&vds_xm130 vdsat=$&vdss_xm130 margin_mv=$&mg_xm130"
let id_xm150=@n.x1.xm150.nsg13_lv_nmos[ids]*1e6
let gm_xm150=@n.x1.xm150.nsg13_lv_nmos[gm]*1e6
let vds_xm150=@n.x1.xm150.nsg13_lv_nmos[vds]
let vdss_xm150=@n.x1.xm150.nsg13_lv_nmos[vdss]
let gmid_xm150=gm_xm150/id_xm150
let mg_xm150=(abs(vds_xm150)-abs(vdss_xm150))*1e3
echo "OP xm150 id_ua=$&id_xm150 gm_us=$&gm_xm150 gmid=$&gmid_xm150 vds=$&vds_xm150 vdsat=$&vdss_xm150 margin_mv=$&mg_xm150"
let id_xm160=@n.x1.xm160.nsg13_lv_pmos[ids]*1e6
let gm_xm160=@n.x1.xm160.nsg13_lv_pmos[gm]*1e6
let vds_xm160=@n.x1.xm160.nsg13_lv_pmos[vds]
let vdss_xm160=@n.x1.xm160.nsg13_lv_pmos[vdss]
let gmid_xm160=gm_xm160/id_xm160
let mg_xm160=(abs(vds_xm160)-abs(vdss_xm160))*1e3
echo "OP xm160 id_ua=$&id_xm160 gm_us=$&gm_xm160 gmid=$&gmid_xm160 vds=$&vds_xm160 vdsat=$&vdss_xm160 margin_mv=$&mg_xm160"
let id_xm180=@n.x1.xm180.nsg13_lv_pmos[ids]*1e6
let gm_xm180=@n.x1.xm180.nsg13_lv_pmos[gm]*1e6
let vds_xm180=@n.x1.xm180.nsg13_lv_pmos[vds]
let vdss_xm180=@n.x1.xm180.nsg13_lv_pmos[vdss]
let gmid_xm180=gm_xm180/id_xm180
let mg_xm180=(abs(vds_xm180)-abs(vdss_xm180))*1e3
echo "OP xm180 id_ua=$&id_xm180 gm_us=$&gm_xm180 gmid=$&gmid_xm180 vds=$&vds_xm180 vdsat=$&vdss_xm180 margin_mv=$&mg_xm180"
let id_xm240=@n.x1.xm240.nsg13_lv_nmos[ids]*1e6
let gm_xm240=@n.x1.xm240.nsg13_lv_nmos[gm]*1e6
let vds_xm240=@n.x1.xm240.nsg13_lv_nmos[vds]
let vdss_xm240=@n.x1.xm240.nsg13_lv_nmos[vdss]
let gmid_xm240=gm_xm240/id_xm240
let mg_xm240=(abs(vds_xm240)-abs(vdss_xm240))*1e3
echo "OP xm240 id_ua=$&id_xm240 gm_us=$&gm_xm240 gmid=$&gmid_xm240 vds=$&vds_xm240 vdsat=$&vdss_xm240 margin_mv=$&mg_xm240"
let id_xm250=@n.x1.xm250.nsg13_lv_nmos[ids]*1e6
let gm_xm250=@n.x1.xm250.nsg13_lv_nmos[gm]*1e6
let vds_xm250=@n.x1.xm250.nsg13_lv_nmos[vds]
let vdss_xm250=@n.x1.xm250.nsg13_lv_nmos[vdss]
let gmid_xm250=gm_xm250/id_xm250
let mg_xm250=(abs(vds_xm250)-abs(vdss_xm250))*1e3
echo "OP xm250 id_ua=$&id_xm250 gm_us=$&gm_xm250 gmid=$&gmid_xm250 vds=$&vds_xm250 vdsat=$&vdss_xm250 margin_mv=$&mg_xm250"
let id_xm260=@n.x1.xm260.nsg13_lv_pmos[ids]*1e6
let gm_xm260=@n.x1.xm260.nsg13_lv_pmos[gm]*1e6
let vds_xm260=@n.x1.xm260.nsg13_lv_pmos[vds]
let vdss_xm260=@n.x1.xm260.nsg13_lv_pmos[vdss]
let gmid_xm260=gm_xm260/id_xm260
let mg_xm260=(abs(vds_xm260)-abs(vdss_xm260))*1e3
echo "OP xm260 id_ua=$&id_xm260 gm_us=$&gm_xm260 gmid=$&gmid_xm260 vds=$&vds_xm260 vdsat=$&vdss_xm260 margin_mv=$&mg_xm260"
let id_xm270=@n.x1.xm270.nsg13_lv_pmos[ids]*1e6
let gm_xm270=@n.x1.xm270.nsg13_lv_pmos[gm]*1e6
let vds_xm270=@n.x1.xm270.nsg13_lv_pmos[vds]
let vdss_xm270=@n.x1.xm270.nsg13_lv_pmos[vdss]
let gmid_xm270=gm_xm270/id_xm270
let mg_xm270=(abs(vds_xm270)-abs(vdss_xm270))*1e3
echo "OP xm270 id_ua=$&id_xm270 gm_us=$&gm_xm270 gmid=$&gmid_xm270 vds=$&vds_xm270 vdsat=$&vdss_xm270 margin_mv=$&mg_xm270"
let id_xm300=@n.x1.xm300.nsg13_lv_nmos[ids]*1e6
let gm_xm300=@n.x1.xm300.nsg13_lv_nmos[gm]*1e6
let vds_xm300=@n.x1.xm300.nsg13_lv_nmos[vds]
let vdss_xm300=@n.x1.xm300.nsg13_lv_nmos[vdss]
let gmid_xm300=gm_xm300/id_xm300
let mg_xm300=(abs(vds_xm300)-abs(vdss_xm300))*1e3
echo "OP xm300 id_ua=$&id_xm300 gm_us=$&gm_xm300 gmid=$&gmid_xm300 vds=$&vds_xm300 vdsat=$&vdss_xm300 margin_mv=$&mg_xm300"
let id_xm320=@n.x1.xm320.nsg13_lv_pmos[ids]*1e6
let gm_xm320=@n.x1.xm320.nsg13_lv_pmos[gm]*1e6
let vds_xm320=@n.x1.xm320.nsg13_lv_pmos[vds]
let vdss_xm320=@n.x1.xm320.nsg13_lv_pmos[vdss]
let gmid_xm320=gm_xm320/id_xm320
let mg_xm320=(abs(vds_xm320)-abs(vdss_xm320))*1e3
echo "OP xm320 id_ua=$&id_xm320 gm_us=$&gm_xm320 gmid=$&gmid_xm320 vds=$&vds_xm320 vdsat=$&vdss_xm320 margin_mv=$&mg_xm320"
let id_xm310=@n.x1.xm310.nsg13_lv_pmos[ids]*1e6
let gm_xm310=@n.x1.xm310.nsg13_lv_pmos[gm]*1e6
let vds_xm310=@n.x1.xm310.nsg13_lv_pmos[vds]
let vdss_xm310=@n.x1.xm310.nsg13_lv_pmos[vdss]
let gmid_xm310=gm_xm310/id_xm310
let mg_xm310=(abs(vds_xm310)-abs(vdss_xm310))*1e3
echo "OP xm310 id_ua=$&id_xm310 gm_us=$&gm_xm310 gmid=$&gmid_xm310 vds=$&vds_xm310 vdsat=$&vdss_xm310 margin_mv=$&mg_xm310"
let id_xm330=@n.x1.xm330.nsg13_lv_nmos[ids]*1e6
let gm_xm330=@n.x1.xm330.nsg13_lv_nmos[gm]*1e6
let vds_xm330=@n.x1.xm330.nsg13_lv_nmos[vds]
let vdss_xm330=@n.x1.xm330.nsg13_lv_nmos[vdss]
let gmid_xm330=gm_xm330/id_xm330
let mg_xm330=(abs(vds_xm330)-abs(vdss_xm330))*1e3
echo "OP xm330 id_ua=$&id_xm330 gm_us=$&gm_xm330 gmid=$&gmid_xm330 vds=$&vds_xm330 vdsat=$&vdss_xm330 margin_mv=$&mg_xm330"
let id_xm400=@n.x1.xm400.nsg13_lv_pmos[ids]*1e6
let gm_xm400=@n.x1.xm400.nsg13_lv_pmos[gm]*1e6
let vds_xm400=@n.x1.xm400.nsg13_lv_pmos[vds]
let vdss_xm400=@n.x1.xm400.nsg13_lv_pmos[vdss]
let gmid_xm400=gm_xm400/id_xm400
let mg_xm400=(abs(vds_xm400)-abs(vdss_xm400))*1e3
echo "OP xm400 id_ua=$&id_xm400 gm_us=$&gm_xm400 gmid=$&gmid_xm400 vds=$&vds_xm400 vdsat=$&vdss_xm400 margin_mv=$&mg_xm400"
let id_xm410=@n.x1.xm410.nsg13_lv_nmos[ids]*1e6
let gm_xm410=@n.x1.xm410.nsg13_lv_nmos[gm]*1e6
let vds_xm410=@n.x1.xm410.nsg13_lv_nmos[vds]
let vdss_xm410=@n.x1.xm410.nsg13_lv_nmos[vdss]
let gmid_xm410=gm_xm410/id_xm410
let mg_xm410=(abs(vds_xm410)-abs(vdss_xm410))*1e3
echo "OP xm410 id_ua=$&id_xm410 gm_us=$&gm_xm410 gmid=$&gmid_xm410 vds=$&vds_xm410 vdsat=$&vdss_xm410 margin_mv=$&mg_xm410"
let id_xm560=@n.x1.xm560.nsg13_lv_pmos[ids]*1e6
let gm_xm560=@n.x1.xm560.nsg13_lv_pmos[gm]*1e6
let vds_xm560=@n.x1.xm560.nsg13_lv_pmos[vds]
let vdss_xm560=@n.x1.xm560.nsg13_lv_pmos[vdss]
let gmid_xm560=gm_xm560/id_xm560
let mg_xm560=(abs(vds_xm560)-abs(vdss_xm560))*1e3
echo "OP xm560 id_ua=$&id_xm560 gm_us=$&gm_xm560 gmid=$&gmid_xm560 vds=$&vds_xm560 vdsat=$&vdss_xm560 margin_mv=$&mg_xm560"
let id_xm570=@n.x1.xm570.nsg13_lv_nmos[ids]*1e6
let gm_xm570=@n.x1.xm570.nsg13_lv_nmos[gm]*1e6
let vds_xm570=@n.x1.xm570.nsg13_lv_nmos[vds]
let vdss_xm570=@n.x1.xm570.nsg13_lv_nmos[vdss]
let gmid_xm570=gm_xm570/id_xm570
let mg_xm570=(abs(vds_xm570)-abs(vdss_xm570))*1e3
echo "OP xm570 id_ua=$&id_xm570 gm_us=$&gm_xm570 gmid=$&gmid_xm570 vds=$&vds_xm570 vdsat=$&vdss_xm570 margin_mv=$&mg_xm570"
let id_xm580=@n.x1.xm580.nsg13_lv_nmos[ids]*1e6
let gm_xm580=@n.x1.xm580.nsg13_lv_nmos[gm]*1e6
let vds_xm580=@n.x1.xm580.nsg13_lv_nmos[vds]
let vdss_xm580=@n.x1.xm580.nsg13_lv_nmos[vdss]
let gmid_xm580=gm_xm580/id_xm580
let mg_xm580=(abs(vds_xm580)-abs(vdss_xm580))*1e3
echo "OP xm580 id_ua=$&id_xm580 gm_us=$&gm_xm580 gmid=$&gmid_xm580 vds=$&vds_xm580 vdsat=$&vdss_xm580 margin_mv=$&mg_xm580"
let id_xm590=@n.x1.xm590.nsg13_lv_nmos[ids]*1e6
let gm_xm590=@n.x1.xm590.nsg13_lv_nmos[gm]*1e6
let vds_xm590=@n.x1.xm590.nsg13_lv_nmos[vds]
let vdss_xm590=@n.x1.xm590.nsg13_lv_nmos[vdss]
let gmid_xm590=gm_xm590/id_xm590
let mg_xm590=(abs(vds_xm590)-abs(vdss_xm590))*1e3
echo "OP xm590 id_ua=$&id_xm590 gm_us=$&gm_xm590 gmid=$&gmid_xm590 vds=$&vds_xm590 vdsat=$&vdss_xm590 margin_mv=$&mg_xm590"
let id_xm510=@n.x1.xm510.nsg13_lv_nmos[ids]*1e6
let gm_xm510=@n.x1.xm510.nsg13_lv_nmos[gm]*1e6
let vds_xm510=@n.x1.xm510.nsg13_lv_nmos[vds]
let vdss_xm510=@n.x1.xm510.nsg13_lv_nmos[vdss]
let gmid_xm510=gm_xm510/id_xm510
let mg_xm510=(abs(vds_xm510)-abs(vdss_xm510))*1e3
echo "OP xm510 id_ua=$&id_xm510 gm_us=$&gm_xm510 gmid=$&gmid_xm510 vds=$&vds_xm510 vdsat=$&vdss_xm510 margin_mv=$&mg_xm510"
let id_xm520=@n.x1.xm520.nsg13_lv_nmos[ids]*1e6
let gm_xm520=@n.x1.xm520.nsg13_lv_nmos[gm]*1e6
let vds_xm520=@n.x1.xm520.nsg13_lv_nmos[vds]
let vdss_xm520=@n.x1.xm520.nsg13_lv_nmos[vdss]
let gmid_xm520=gm_xm520/id_xm520
let mg_xm520=(abs(vds_xm520)-abs(vdss_xm520))*1e3
echo "OP xm520 id_ua=$&id_xm520 gm_us=$&gm_xm520 gmid=$&gmid_xm520 vds=$&vds_xm520 vdsat=$&vdss_xm520 margin_mv=$&mg_xm520"
let id_xm500=@n.x1.xm500.nsg13_lv_nmos[ids]*1e6
let gm_xm500=@n.x1.xm500.nsg13_lv_nmos[gm]*1e6
let vds_xm500=@n.x1.xm500.nsg13_lv_nmos[vds]
let vdss_xm500=@n.x1.xm500.nsg13_lv_nmos[vdss]
let gmid_xm500=gm_xm500/id_xm500
let mg_xm500=(abs(vds_xm500)-abs(vdss_xm500))*1e3
echo "OP xm500 id_ua=$&id_xm500 gm_us=$&gm_xm500 gmid=$&gmid_xm500 vds=$&vds_xm500 vdsat=$&vdss_xm500 margin_mv=$&mg_xm500"
let id_xm501=@n.x1.xm501.nsg13_lv_nmos[ids]*1e6
let gm_xm501=@n.x1.xm501.nsg13_lv_nmos[gm]*1e6
let vds_xm501=@n.x1.xm501.nsg13_lv_nmos[vds]
let vdss_xm501=@n.x1.xm501.nsg13_lv_nmos[vdss]
let gmid_xm501=gm_xm501/id_xm501
let mg_xm501=(abs(vds_xm501)-abs(vdss_xm501))*1e3
echo "OP xm501 id_ua=$&id_xm501 gm_us=$&gm_xm501 gmid=$&gmid_xm501 vds=$&vds_xm501 vdsat=$&vdss_xm501 margin_mv=$&mg_xm501"
let id_xm530=@n.x1.xm530.nsg13_lv_nmos[ids]*1e6
let gm_xm530=@n.x1.xm530.nsg13_lv_nmos[gm]*1e6
let vds_xm530=@n.x1.xm530.nsg13_lv_nmos[vds]
let vdss_xm530=@n.x1.xm530.nsg13_lv_nmos[vdss]
let gmid_xm530=gm_xm530/id_xm530
let mg_xm530=(abs(vds_xm530)-abs(vdss_xm530))*1e3
echo "OP xm530 id_ua=$&id_xm530 gm_us=$&gm_xm530 gmid=$&gmid_xm530 vds=$&vds_xm530 vdsat=$&vdss_xm530 margin_mv=$&mg_xm530"
let id_xm503=@n.x1.xm503.nsg13_lv_pmos[ids]*1e6
let gm_xm503=@n.x1.xm503.nsg13_lv_pmos[gm]*1e6
let vds_xm503=@n.x1.xm503.nsg13_lv_pmos[vds]
let vdss_xm503=@n.x1.xm503.nsg13_lv_pmos[vdss]
let gmid_xm503=gm_xm503/id_xm503
let mg_xm503=(abs(vds_xm503)-abs(vdss_xm503))*1e3
echo "OP xm503 id_ua=$&id_xm503 gm_us=$&gm_xm503 gmid=$&gmid_xm503 vds=$&vds_xm503 vdsat=$&vdss_xm503 margin_mv=$&mg_xm503"
let id_xm513=@n.x1.xm513.nsg13_lv_pmos[ids]*1e6
let gm_xm513=@n.x1.xm513.nsg13_lv_pmos[gm]*1e6
let vds_xm513=@n.x1.xm513.nsg13_lv_pmos[vds]
let vdss_xm513=@n.x1.xm513.nsg13_lv_pmos[vdss]
let gmid_xm513=gm_xm513/id_xm513
let mg_xm513=(abs(vds_xm513)-abs(vdss_xm513))*1e3
echo "OP xm513 id_ua=$&id_xm513 gm_us=$&gm_xm513 gmid=$&gmid_xm513 vds=$&vds_xm513 vdsat=$&vdss_xm513 margin_mv=$&mg_xm513"
let id_xm504=@n.x1.xm504.nsg13_lv_pmos[ids]*1e6
let gm_xm504=@n.x1.xm504.nsg13_lv_pmos[gm]*1e6
let vds_xm504=@n.x1.xm504.nsg13_lv_pmos[vds]
let vdss_xm504=@n.x1.xm504.nsg13_lv_pmos[vdss]
let gmid_xm504=gm_xm504/id_xm504
let mg_xm504=(abs(vds_xm504)-abs(vdss_xm504))*1e3
echo "OP xm504 id_ua=$&id_xm504 gm_us=$&gm_xm504 gmid=$&gmid_xm504 vds=$&vds_xm504 vdsat=$&vdss_xm504 margin_mv=$&mg_xm504"
let id_xm514=@n.x1.xm514.nsg13_lv_pmos[ids]*1e6
let gm_xm514=@n.x1.xm514.nsg13_lv_pmos[gm]*1e6
let vds_xm514=@n.x1.xm514.nsg13_lv_pmos[vds]
let vdss_xm514=@n.x1.xm514.nsg13_lv_pmos[vdss]
let gmid_xm514=gm_xm514/id_xm514
let mg_xm514=(abs(vds_xm514)-abs(vdss_xm514))*1e3
echo "OP xm514 id_ua=$&id_xm514 gm_us=$&gm_xm514 gmid=$&gmid_xm514 vds=$&vds_xm514 vdsat=$&vdss_xm514 margin_mv=$&mg_xm514"
let id_xm502=@n.x1.xm502.nsg13_lv_pmos[ids]*1e6
let gm_xm502=@n.x1.xm502.nsg13_lv_pmos[gm]*1e6
let vds_xm502=@n.x1.xm502.nsg13_lv_pmos[vds]
let vdss_xm502=@n.x1.xm502.nsg13_lv_pmos[vdss]
let gmid_xm502=gm_xm502/id_xm502
let mg_xm502=(abs(vds_xm502)-abs(vdss_xm502))*1e3
echo "OP xm502 id_ua=$&id_xm502 gm_us=$&gm_xm502 gmid=$&gmid_xm502 vds=$&vds_xm502 vdsat=$&vdss_xm502 margin_mv=$&mg_xm502"
let id_xm512=@n.x1.xm512.nsg13_lv_pmos[ids]*1e6
let gm_xm512=@n.x1.xm512.nsg13_lv_pmos[gm]*1e6
let vds_xm512=@n.x1.xm512.nsg13_lv_pmos[vds]
let vdss_xm512=@n.x1.xm512.nsg13_lv_pmos[vdss]
let gmid_xm512=gm_xm512/id_xm512
let mg_xm512=(abs(vds_xm512)-abs(vdss_xm512))*1e3
echo "OP xm512 id_ua=$&id_xm512 gm_us=$&gm_xm512 gmid=$&gmid_xm512 vds=$&vds_xm512 vdsat=$&vdss_xm512 margin_mv=$&mg_xm512"
let id_xm600=@n.x1.xm600.nsg13_lv_nmos[ids]*1e6
let gm_xm600=@n.x1.xm600.nsg13_lv_nmos[gm]*1e6
let vds_xm600=@n.x1.xm600.nsg13_lv_nmos[vds]
let vdss_xm600=@n.x1.xm600.nsg13_lv_nmos[vdss]
let gmid_xm600=gm_xm600/id_xm600
let mg_xm600=(abs(vds_xm600)-abs(vdss_xm600))*1e3
echo "OP xm600 id_ua=$&id_xm600 gm_us=$&gm_xm600 gmid=$&gmid_xm600 vds=$&vds_xm600 vdsat=$&vdss_xm600 margin_mv=$&mg_xm600"
let id_xm611=@n.x1.xm611.nsg13_lv_nmos[ids]*1e6
let gm_xm611=@n.x1.xm611.nsg13_lv_nmos[gm]*1e6
let vds_xm611=@n.x1.xm611.nsg13_lv_nmos[vds]
let vdss_xm611=@n.x1.xm611.nsg13_lv_nmos[vdss]
let gmid_xm611=gm_xm611/id_xm611
let mg_xm611=(abs(vds_xm611)-abs(vdss_xm611))*1e3
echo "OP xm611 id_ua=$&id_xm611 gm_us=$&gm_xm611 gmid=$&gmid_xm611 vds=$&vds_xm611 vdsat=$&vdss_xm611 margin_mv=$&mg_xm611"
let id_xm601=@n.x1.xm601.nsg13_lv_nmos[ids]*1e6
let gm_xm601=@n.x1.xm601.nsg13_lv_nmos[gm]*1e6
let vds_xm601=@n.x1.xm601.nsg13_lv_nmos[vds]
let vdss_xm601=@n.x1.xm601.nsg13_lv_nmos[vdss]
let gmid_xm601=gm_xm601/id_xm601
let mg_xm601=(abs(vds_xm601)-abs(vdss_xm601))*1e3
echo "OP xm601 id_ua=$&id_xm601 gm_us=$&gm_xm601 gmid=$&gmid_xm601 vds=$&vds_xm601 vdsat=$&vdss_xm601 margin_mv=$&mg_xm601"
let id_xm612=@n.x1.xm612.nsg13_lv_nmos[ids]*1e6
let gm_xm612=@n.x1.xm612.nsg13_lv_nmos[gm]*1e6
let vds_xm612=@n.x1.xm612.nsg13_lv_nmos[vds]
let vdss_xm612=@n.x1.xm612.nsg13_lv_nmos[vdss]
let gmid_xm612=gm_xm612/id_xm612
let mg_xm612=(abs(vds_xm612)-abs(vdss_xm612))*1e3
echo "OP xm612 id_ua=$&id_xm612 gm_us=$&gm_xm612 gmid=$&gmid_xm612 vds=$&vds_xm612 vdsat=$&vdss_xm612 margin_mv=$&mg_xm612"
let id_xm602=@n.x1.xm602.nsg13_lv_nmos[ids]*1e6
let gm_xm602=@n.x1.xm602.nsg13_lv_nmos[gm]*1e6
let vds_xm602=@n.x1.xm602.nsg13_lv_nmos[vds]
let vdss_xm602=@n.x1.xm602.nsg13_lv_nmos[vdss]
let gmid_xm602=gm_xm602/id_xm602
let mg_xm602=(abs(vds_xm602)-abs(vdss_xm602))*1e3
echo "OP xm602 id_ua=$&id_xm602 gm_us=$&gm_xm602 gmid=$&gmid_xm602 vds=$&vds_xm602 vdsat=$&vdss_xm602 margin_mv=$&mg_xm602"
let id_xm613=@n.x1.xm613.nsg13_lv_nmos[ids]*1e6
let gm_xm613=@n.x1.xm613.nsg13_lv_nmos[gm]*1e6
let vds_xm613=@n.x1.xm613.nsg13_lv_nmos[vds]
let vdss_xm613=@n.x1.xm613.nsg13_lv_nmos[vdss]
let gmid_xm613=gm_xm613/id_xm613
let mg_xm613=(abs(vds_xm613)-abs(vdss_xm613))*1e3
echo "OP xm613 id_ua=$&id_xm613 gm_us=$&gm_xm613 gmid=$&gmid_xm613 vds=$&vds_xm613 vdsat=$&vdss_xm613 margin_mv=$&mg_xm613"
let id_xm603=@n.x1.xm603.nsg13_lv_nmos[ids]*1e6
let gm_xm603=@n.x1.xm603.nsg13_lv_nmos[gm]*1e6
let vds_xm603=@n.x1.xm603.nsg13_lv_nmos[vds]
let vdss_xm603=@n.x1.xm603.nsg13_lv_nmos[vdss]
let gmid_xm603=gm_xm603/id_xm603
let mg_xm603=(abs(vds_xm603)-abs(vdss_xm603))*1e3
echo "OP xm603 id_ua=$&id_xm603 gm_us=$&gm_xm603 gmid=$&gmid_xm603 vds=$&vds_xm603 vdsat=$&vdss_xm603 margin_mv=$&mg_xm603"
.endc
.end
