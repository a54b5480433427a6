* study_openloop.sp    open-loop gain and unity-gain frequency
* ---------------------------------------------------------------------------
* DC held by 1 GH from out to inn and 1 F from inn to ground.
* ---------------------------------------------------------------------------
.include corner.inc
.include hnmc_opamp_study.sp
.include study_common.inc
x1 vdd vss inp inn out ibias trim0 trim1 trim2 hnmc_opamp
vin inp cm dc 0 ac 1
lfb out inn 1G
cfb inn 0 1
.control
op
ac dec 20 0.01 1e9
let g=vdb(out)
meas ac gain_db find g at=0.1
meas ac ugf_hz when g=0 cross=last
meas ac phase_at_ugf find vp(out) when g=0 cross=last
let pdeg=180/pi*cph(v(out))
meas ac pm_raw find pdeg when g=0 cross=last
let pm=pm_raw+180
echo "RESULT gain_db=$&gain_db ugf_hz=$&ugf_hz phase_margin_deg=$&pm"
.endc
.end
