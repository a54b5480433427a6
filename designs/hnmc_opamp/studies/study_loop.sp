* study_loop.sp    phase margin in unity-gain feedback
* ---------------------------------------------------------------------------
* Same loop as the openloop bench, phase read with cph so that a
* crossover past -180 degrees reads as a negative margin.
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
ac dec 40 1e3 1e9
let g=vdb(out)
let pdeg=180/pi*cph(v(out))
meas ac crossover_hz when g=0 cross=last
meas ac pm_raw find pdeg when g=0 cross=last
meas ac g180 find g when pdeg=-180 cross=1
let phase_margin_deg=pm_raw+180
let gain_margin_db=-g180
echo "RESULT phase_margin_deg=$&phase_margin_deg crossover_hz=$&crossover_hz gain_margin_db=$&gain_margin_db"
.endc
.end
