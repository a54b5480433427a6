* study_classab.sp    class-AB loop gain at idle and full load
* ---------------------------------------------------------------------------
* Follower at VDD/2 with 0 and +/-50 uA drawn from out. The loop is
* broken at the gates of the correction mirrors on ds and dr, driven in
* antiphase, and T = -(v(ds)-v(dr))/(v(dsm)-v(drm)). The run script makes
* hnmc_opamp_brk from the study netlist.
* ---------------------------------------------------------------------------
.include corner.inc
.include hnmc_opamp_classab.sp
.include study_common.inc
x1 vdd vss cm inn out ibias trim0 trim1 trim2 dsm ds drm dr hnmc_opamp_brk
vfb out inn 0
iload out cm dc 0
lbs  ds  dsm 1G
cbs  dsm injp 1
vip  injp 0 dc 0 ac 1
lbr  dr  drm 1G
cbr  drm injn 1
vin  injn 0 dc 0 ac -1
.control
foreach load 0 50u -50u
  alter iload dc=$load
  op
  let tm=(v(x1.cs5)-@n.x1.xm530.nsg13_lv_nmos[vdss])*1e3
  set tail_margin=$&tm
  ac dec 40 1e2 1e9
  let t=-(v(ds)-v(dr))/(v(dsm)-v(drm))
  let tdb=db(t)
  let tph=180/pi*cph(t)
  meas ac fc when tdb=0 cross=last
  meas ac ph find tph when tdb=0 cross=last
  let pm=ph+180
  echo "RESULT load=$load classab_pm_deg=$&pm classab_fc_hz=$&fc selector_tail_margin_mv=$tail_margin"
end
.endc
.end
