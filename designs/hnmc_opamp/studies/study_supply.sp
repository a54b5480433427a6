* study_supply.sp    idle supply current, Iq and tail headroom
* ---------------------------------------------------------------------------
* Unity-gain follower at VDD/2. tail_up_pct is the tail current with
* the input 50 mV above VDD/2 against the tail current with the input at 0.2 V.
* ---------------------------------------------------------------------------
.include corner.inc
.include hnmc_opamp_study.sp
.include study_common.inc
x1 vdd vss cm inn out ibias trim0 trim1 trim2 hnmc_opamp
vfb out inn 0
.control
op
let idd_ua=-i(vdd)*1e6
let iq_ua=(abs(@n.x1.xm400.nsg13_lv_pmos[ids])+@n.x1.xm410.nsg13_lv_nmos[ids])*0.5e6
let tail_ua=abs(@n.x1.xm100.nsg13_lv_pmos[ids])*1e6
set idd=$&idd_ua
set iq=$&iq_ua
set tail=$&tail_ua
let vup=v(vdd)/2+0.05
alter vcm dc=$&vup
op
let tail_up_ua=abs(@n.x1.xm100.nsg13_lv_pmos[ids])*1e6
set tailup=$&tail_up_ua
alter vcm dc=0.2
op
let tail_low_ua=abs(@n.x1.xm100.nsg13_lv_pmos[ids])*1e6
let tail_up_pct=100*$tailup/tail_low_ua
echo "RESULT idd_ua=$idd iq_ua=$iq tail_ua=$tail tail_up_pct=$&tail_up_pct"
.endc
.end
