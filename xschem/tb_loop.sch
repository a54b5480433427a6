v {xschem version=3.4.5 file_version=1.2
* tb_loop    written by laz-nester schematic from the sizing, do not edit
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
C {lab_pin.sym} -460 80 0 0 {name=l4 sig_type=std_logic lab=inn}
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
C {vsource.sym} 1280 0 0 0 {name=Vprobe value="dc 0 ac 1"}
C {lab_pin.sym} 1280 -30 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=inn}
C {isource.sym} 1440 0 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 1440 -30 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 1440 30 0 0 {name=l29 sig_type=std_logic lab=out}
C {code_shown.sym} 0 200 0 0 {name=control only_toplevel=false value="
.control
ac dec 50 0.01 5.164e+09
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 0.01 5.164e+09
let vx = \{$voltage_run\}.v(out)
let vy = \{$voltage_run\}.v(inn)
let ip = i(vprobe)
let tloop = (vx*(ip - 1) - ip*vy)/(vy*(1 + ip) - vx*ip)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
meas ac xo_first when tdb=0 fall=1 > /dev/null
meas ac xo_last when tdb=0 fall=last > /dev/null
meas ac ph_first find tph when tdb=0 fall=1 > /dev/null
meas ac ph_last find tph when tdb=0 fall=last > /dev/null
meas ac gain_at_180 find tdb when tph=-180 fall=1 > /dev/null
* the worse of the first and last crossover
if ph_last < ph_first
let crossover_hz = xo_last
let phase_margin_deg = 180 + ph_last
else
let crossover_hz = xo_first
let phase_margin_deg = 180 + ph_first
end
let gain_margin_db = -gain_at_180
* A sweep start past the second pole would leave the phase a turn off.
if (tph[0] > -135) & (tph[0] < 45)
print phase_margin_deg
print crossover_hz
print gain_margin_db
else
echo \\"error: loop gain phase at the sweep start of 0.01 Hz is past the first pole\\"
end
.endc
"}
