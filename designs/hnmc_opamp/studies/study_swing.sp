* study_swing.sp    output levels with 100 mV input overdrive
* ---------------------------------------------------------------------------
* Open loop, inn at VDD/2 and inp at VDD/2 -/+ 100 mV, as in the VOL
* and VOH rows of a datasheet. Figures are distances from the rails.
* ---------------------------------------------------------------------------
.include corner.inc
.include hnmc_opamp_study.sp
.include study_common.inc
x1 vdd vss inp cm out ibias trim0 trim1 trim2 hnmc_opamp
vin inp cm dc -0.1
.control
op
let low_v=v(out)
set low=$&low_v
alter vin dc=0.1
op
let high_v=v(vdd)-v(out)
echo "RESULT low_v=$low high_v=$&high_v"
.endc
.end
