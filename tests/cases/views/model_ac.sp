* model writer against a second simulation: open loop, swing, supply
.param vdd=1.2
Vvdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias 5e-06
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Vinp inp cm dc 0 ac 1
Nmodel vdd 0 inp cm out ibias trim0 trim1 trim2 hnmc_opamp_case
Rload out cm 10000
Cload out cm 1e-11
.control
pre_osdi @OSDI@
op
let idd_ua = -1e6*(i(vvdd) + i(vtrim0) + i(vtrim1))
print idd_ua
ac dec 50 0.01 1e9
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac gain_db find gain at=0.1
meas ac ugf_hz when gain=0 fall=1
meas ac phase_at_ugf find phase when gain=0 fall=1
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
dc vinp -0.1 0.1 0.1
let low_v = v(out)[0]
let high_v = v(vdd)[2] - v(out)[2]
print low_v high_v
.endc
.end
