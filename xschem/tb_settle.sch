v {xschem version=3.4.5 file_version=1.2
* tb_settle    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {hnmc_opamp.sym} -400 0 0 0 {name=x1}
C {lab_pin.sym} -460 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 40 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -460 60 0 0 {name=l3 sig_type=std_logic lab=inp}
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
C {vsource.sym} 480 0 0 0 {name=Vtrim0 value=\{vdd\}}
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
C {vsource.sym} 1280 0 0 0 {name=Vinp value="pulse(-0.05 0.05 3.87297e-07 1.93648e-10 1.93648e-10 3.87277e-06 1.70411e-05)"}
C {lab_pin.sym} 1280 -30 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=cm}
C {code_shown.sym} 0 200 0 0 {name=control only_toplevel=false value="
.control
tran 1.93648e-09 8.52053e-06 0 1.93648e-09
* final levels at the end of each window
meas tran high_level find v(out) at=4.26026e-06 > /dev/null
meas tran low_level find v(out) at=8.13323e-06 > /dev/null
let rise_error = abs(v(out) - high_level)
let fall_error = abs(v(out) - low_level)
* last entry into the band
meas tran rise_settled when rise_error=0.001 fall=last from=3.87297e-07 to=4.26026e-06 > /dev/null
meas tran fall_settled when fall_error=0.001 fall=last from=4.26026e-06 to=8.13323e-06 > /dev/null
let rise_ns = 1e9*(rise_settled - 3.87297e-07)
let fall_ns = 1e9*(fall_settled - 4.26026e-06)
if (rise_ns < 1936.48) & (fall_ns < 1936.48)
if rise_ns > fall_ns
let t_settle_ns = rise_ns
else
let t_settle_ns = fall_ns
end
print t_settle_ns
else
echo \\"error: settle: the output is not settled within half of the 3872.97 ns window\\"
end
.endc
"}
