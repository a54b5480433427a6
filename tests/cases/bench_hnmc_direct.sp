* bench_hnmc_direct.sp    HNMC stand-in with its feedback loop broken at inn
.param vdd=1.2
vvdd   vdd   0     {vdd}
vcm    cm    0     {vdd/2}
ibias  vdd   ibias 5u
vinp   inp   cm    dc 0 ac 1
lhold  out   inn   1e9
chold  inn   cm    1
rload  out   cm    10k
cload  out   cm    10p
x1     vdd   0     inp inn out ibias 0 0 0 bench_hnmc
.control
ac dec 50 0.1 3.5e9
let gain = db(v(out))
let phase = cph(v(out))*180/pi
meas ac direct_crossover_hz when gain=0 fall=1
meas ac direct_phase find phase when gain=0 fall=1 > /dev/null
let direct_margin_deg = 180 + direct_phase
print direct_margin_deg
.endc
.end
