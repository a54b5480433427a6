v {xschem version=3.4.5 file_version=1.2
* tb_classab    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {hnmc_opamp.sym} -400 0 0 0 {name=x1}
C {lab_pin.sym} -460 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 40 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -460 60 0 0 {name=l3 sig_type=std_logic lab=cm}
C {lab_pin.sym} -460 80 0 0 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} -460 100 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -460 120 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -460 140 0 0 {name=l7 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -460 160 0 0 {name=l8 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -460 180 0 0 {name=l9 sig_type=std_logic lab=trim2}
C {vsource.sym} 0 0 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=Vcm value=\{vdd/2\}}
C {lab_pin.sym} 160 -30 0 0 {name=l12 sig_type=std_logic lab=cm}
C {lab_pin.sym} 160 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {isource.sym} 320 0 0 0 {name=Ibias value=5e-06}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {vsource.sym} 480 0 0 0 {name=Vtrim0 value="pulse(\{vdd\} 0 5e-08 5e-10 5e-10 3.9995e-06 1)"}
C {lab_pin.sym} 480 -30 0 0 {name=l16 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} 640 0 0 0 {name=Vtrim1 value=\{vdd\}}
C {lab_pin.sym} 640 -30 0 0 {name=l18 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 640 30 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=Vtrim2 value=0}
C {lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=0}
C {res.sym} 960 0 0 0 {name=Rload value=10000}
C {lab_pin.sym} 960 -30 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 30 0 0 {name=l23 sig_type=std_logic lab=cm}
C {capa.sym} 1120 0 0 0 {name=Cload value=1e-11}
C {lab_pin.sym} 1120 -30 0 0 {name=l24 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 30 0 0 {name=l25 sig_type=std_logic lab=cm}
C {isource.sym} 1280 0 0 0 {name=Idrive value="dc 0"}
C {lab_pin.sym} 1280 -30 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=cm}
C {code_shown.sym} 0 200 0 0 {name=control only_toplevel=false value="
.control
op
let selector_tail_margin_mv = 1000*(abs(v(x1.cs5) - 0) - abs(@n.x1.xm530.nsg13_lv_nmos[vdss]))
print selector_tail_margin_mv
* idle
alter idrive dc = 0
tran 2.5e-10 8.05e-06
let y_away = 1e+06*i(vvdd)
meas tran start_away find y_away at=4.95e-08 > /dev/null
meas tran final_away avg y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran top_away max y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran bottom_away min y_away from=3.65e-06 to=4.05e-06 > /dev/null
let step_away = final_away - start_away
let spread_away = top_away - bottom_away
meas tran rise_away when y_away=$&final_away rise=1 from=5.1e-08 > /dev/null
meas tran fall_away when y_away=$&final_away fall=1 from=$&rise_away > /dev/null
meas tran peak_away max y_away from=$&rise_away to=$&fall_away > /dev/null
meas tran trough_away min y_away from=$&fall_away to=4.05e-06 > /dev/null
let over_away = peak_away - final_away
let under_away = final_away - trough_away
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_away > 0
if spread_away < 0.02*step_away
if (over_away > 20*spread_away) & (under_away > 20*spread_away) & (rise_away < 3.65e-06)
if fall_away - rise_away > 5e-09
let decrement_away = ln(over_away/under_away)
let zeta_away = decrement_away/sqrt(pi^2 + decrement_away^2)
let pm_away = 180/pi*atan(2*zeta_away/sqrt(sqrt(1 + 4*zeta_away^4) - 2*zeta_away^2))
else
echo \\"error: classab idle, away edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab idle, away edge: no ringing about the final current\\"
end
else
echo \\"error: classab idle, away edge: the supply current has not settled\\"
end
else
echo \\"error: classab idle, away edge: the supply current does not follow the trim step\\"
end
let y_back = -1e+06*i(vvdd)
meas tran start_back find y_back at=4.0495e-06 > /dev/null
meas tran final_back avg y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran top_back max y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran bottom_back min y_back from=7.65e-06 to=8.05e-06 > /dev/null
let step_back = final_back - start_back
let spread_back = top_back - bottom_back
meas tran rise_back when y_back=$&final_back rise=1 from=4.051e-06 > /dev/null
meas tran fall_back when y_back=$&final_back fall=1 from=$&rise_back > /dev/null
meas tran peak_back max y_back from=$&rise_back to=$&fall_back > /dev/null
meas tran trough_back min y_back from=$&fall_back to=8.05e-06 > /dev/null
let over_back = peak_back - final_back
let under_back = final_back - trough_back
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_back > 0
if spread_back < 0.02*step_back
if (over_back > 20*spread_back) & (under_back > 20*spread_back) & (rise_back < 7.65e-06)
if fall_back - rise_back > 5e-09
let decrement_back = ln(over_back/under_back)
let zeta_back = decrement_back/sqrt(pi^2 + decrement_back^2)
let pm_back = 180/pi*atan(2*zeta_back/sqrt(sqrt(1 + 4*zeta_back^4) - 2*zeta_back^2))
else
echo \\"error: classab idle, back edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab idle, back edge: no ringing about the final current\\"
end
else
echo \\"error: classab idle, back edge: the supply current has not settled\\"
end
else
echo \\"error: classab idle, back edge: the supply current does not follow the trim step\\"
end
if (pm_away > -360) & (pm_back > -360)
let classab_pm_idle_deg = min(pm_away, pm_back)
print classab_pm_idle_deg
set idle_pm = \\"$&classab_pm_idle_deg\\"
else
echo \\"error: classab idle: an edge gave no phase margin\\"
end
* source
alter idrive dc = 5e-05
tran 2.5e-10 8.05e-06
let y_away = 1e+06*i(vvdd)
meas tran start_away find y_away at=4.95e-08 > /dev/null
meas tran final_away avg y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran top_away max y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran bottom_away min y_away from=3.65e-06 to=4.05e-06 > /dev/null
let step_away = final_away - start_away
let spread_away = top_away - bottom_away
meas tran rise_away when y_away=$&final_away rise=1 from=5.1e-08 > /dev/null
meas tran fall_away when y_away=$&final_away fall=1 from=$&rise_away > /dev/null
meas tran peak_away max y_away from=$&rise_away to=$&fall_away > /dev/null
meas tran trough_away min y_away from=$&fall_away to=4.05e-06 > /dev/null
let over_away = peak_away - final_away
let under_away = final_away - trough_away
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_away > 0
if spread_away < 0.02*step_away
if (over_away > 20*spread_away) & (under_away > 20*spread_away) & (rise_away < 3.65e-06)
if fall_away - rise_away > 5e-09
let decrement_away = ln(over_away/under_away)
let zeta_away = decrement_away/sqrt(pi^2 + decrement_away^2)
let pm_away = 180/pi*atan(2*zeta_away/sqrt(sqrt(1 + 4*zeta_away^4) - 2*zeta_away^2))
else
echo \\"error: classab source, away edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab source, away edge: no ringing about the final current\\"
end
else
echo \\"error: classab source, away edge: the supply current has not settled\\"
end
else
echo \\"error: classab source, away edge: the supply current does not follow the trim step\\"
end
let y_back = -1e+06*i(vvdd)
meas tran start_back find y_back at=4.0495e-06 > /dev/null
meas tran final_back avg y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran top_back max y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran bottom_back min y_back from=7.65e-06 to=8.05e-06 > /dev/null
let step_back = final_back - start_back
let spread_back = top_back - bottom_back
meas tran rise_back when y_back=$&final_back rise=1 from=4.051e-06 > /dev/null
meas tran fall_back when y_back=$&final_back fall=1 from=$&rise_back > /dev/null
meas tran peak_back max y_back from=$&rise_back to=$&fall_back > /dev/null
meas tran trough_back min y_back from=$&fall_back to=8.05e-06 > /dev/null
let over_back = peak_back - final_back
let under_back = final_back - trough_back
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_back > 0
if spread_back < 0.02*step_back
if (over_back > 20*spread_back) & (under_back > 20*spread_back) & (rise_back < 7.65e-06)
if fall_back - rise_back > 5e-09
let decrement_back = ln(over_back/under_back)
let zeta_back = decrement_back/sqrt(pi^2 + decrement_back^2)
let pm_back = 180/pi*atan(2*zeta_back/sqrt(sqrt(1 + 4*zeta_back^4) - 2*zeta_back^2))
else
echo \\"error: classab source, back edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab source, back edge: no ringing about the final current\\"
end
else
echo \\"error: classab source, back edge: the supply current has not settled\\"
end
else
echo \\"error: classab source, back edge: the supply current does not follow the trim step\\"
end
if (pm_away > -360) & (pm_back > -360)
let classab_pm_source_deg = min(pm_away, pm_back)
print classab_pm_source_deg
set source_pm = \\"$&classab_pm_source_deg\\"
else
echo \\"error: classab source: an edge gave no phase margin\\"
end
* sink
alter idrive dc = -5e-05
tran 2.5e-10 8.05e-06
let y_away = 1e+06*i(vvdd)
meas tran start_away find y_away at=4.95e-08 > /dev/null
meas tran final_away avg y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran top_away max y_away from=3.65e-06 to=4.05e-06 > /dev/null
meas tran bottom_away min y_away from=3.65e-06 to=4.05e-06 > /dev/null
let step_away = final_away - start_away
let spread_away = top_away - bottom_away
meas tran rise_away when y_away=$&final_away rise=1 from=5.1e-08 > /dev/null
meas tran fall_away when y_away=$&final_away fall=1 from=$&rise_away > /dev/null
meas tran peak_away max y_away from=$&rise_away to=$&fall_away > /dev/null
meas tran trough_away min y_away from=$&fall_away to=4.05e-06 > /dev/null
let over_away = peak_away - final_away
let under_away = final_away - trough_away
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_away > 0
if spread_away < 0.02*step_away
if (over_away > 20*spread_away) & (under_away > 20*spread_away) & (rise_away < 3.65e-06)
if fall_away - rise_away > 5e-09
let decrement_away = ln(over_away/under_away)
let zeta_away = decrement_away/sqrt(pi^2 + decrement_away^2)
let pm_away = 180/pi*atan(2*zeta_away/sqrt(sqrt(1 + 4*zeta_away^4) - 2*zeta_away^2))
else
echo \\"error: classab sink, away edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab sink, away edge: no ringing about the final current\\"
end
else
echo \\"error: classab sink, away edge: the supply current has not settled\\"
end
else
echo \\"error: classab sink, away edge: the supply current does not follow the trim step\\"
end
let y_back = -1e+06*i(vvdd)
meas tran start_back find y_back at=4.0495e-06 > /dev/null
meas tran final_back avg y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran top_back max y_back from=7.65e-06 to=8.05e-06 > /dev/null
meas tran bottom_back min y_back from=7.65e-06 to=8.05e-06 > /dev/null
let step_back = final_back - start_back
let spread_back = top_back - bottom_back
meas tran rise_back when y_back=$&final_back rise=1 from=4.051e-06 > /dev/null
meas tran fall_back when y_back=$&final_back fall=1 from=$&rise_back > /dev/null
meas tran peak_back max y_back from=$&rise_back to=$&fall_back > /dev/null
meas tran trough_back min y_back from=$&fall_back to=8.05e-06 > /dev/null
let over_back = peak_back - final_back
let under_back = final_back - trough_back
* A missing vector fails its test, so every else branch is a failure.
* The ringing must stand above the residue left in the final part, and
* its half period, from rise to fall, must be long against the trim edge.
if step_back > 0
if spread_back < 0.02*step_back
if (over_back > 20*spread_back) & (under_back > 20*spread_back) & (rise_back < 7.65e-06)
if fall_back - rise_back > 5e-09
let decrement_back = ln(over_back/under_back)
let zeta_back = decrement_back/sqrt(pi^2 + decrement_back^2)
let pm_back = 180/pi*atan(2*zeta_back/sqrt(sqrt(1 + 4*zeta_back^4) - 2*zeta_back^2))
else
echo \\"error: classab sink, back edge: the ringing is too fast for the trim edge, raise classab_hz\\"
end
else
echo \\"error: classab sink, back edge: no ringing about the final current\\"
end
else
echo \\"error: classab sink, back edge: the supply current has not settled\\"
end
else
echo \\"error: classab sink, back edge: the supply current does not follow the trim step\\"
end
if (pm_away > -360) & (pm_back > -360)
let classab_pm_sink_deg = min(pm_away, pm_back)
print classab_pm_sink_deg
set sink_pm = \\"$&classab_pm_sink_deg\\"
else
echo \\"error: classab sink: an edge gave no phase margin\\"
end
if $?idle_pm & $?source_pm & $?sink_pm
let classab_pm_deg = $idle_pm
if $source_pm < classab_pm_deg
let classab_pm_deg = $source_pm
end
if $sink_pm < classab_pm_deg
let classab_pm_deg = $sink_pm
end
print classab_pm_deg
else
echo \\"error: classab: a condition gave no phase margin\\"
end
.endc
"}
