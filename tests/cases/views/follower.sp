* offset parameter at a follower
.param vdd=1.2
Vvdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias 5e-06
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Nmodel vdd 0 cm out out ibias trim0 trim1 trim2 hnmc_opamp_case
Rload out cm 10000
.control
pre_osdi @OSDI@
op
let vos_mv = 1000*(v(out) - v(cm))
print vos_mv
.endc
.end
