v {xschem version=3.4.5 file_version=1.2
* tb_swing    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {hnmc_opamp.sym} -400 0 0 0 {name=x1}
C {vsource.sym} 0 0 0 0 {name=Vvdd value=\{vdd\}}
C {vsource.sym} 160 0 0 0 {name=Vcm value=\{vdd/2\}}
C {isource.sym} 320 0 0 0 {name=Ibias value=5e-06}
C {vsource.sym} 480 0 0 0 {name=Vtrim0 value=\{vdd\}}
C {vsource.sym} 640 0 0 0 {name=Vtrim1 value=\{vdd\}}
C {vsource.sym} 800 0 0 0 {name=Vtrim2 value=0}
C {res.sym} 960 0 0 0 {name=Rload value=10000}
C {capa.sym} 1120 0 0 0 {name=Cload value=1e-11}
C {vsource.sym} 1280 0 0 0 {name=Vinp value="dc 0"}
N -460 20 -480 20 {lab=vdd}
N -480 20 -480 240 {lab=vdd}
N -460 40 -500 40 {lab=0}
N -500 40 -500 260 {lab=0}
N -460 60 -520 60 {lab=inp}
N -520 60 -520 280 {lab=inp}
N -460 80 -540 80 {lab=cm}
N -540 80 -540 300 {lab=cm}
N -460 100 -560 100 {lab=out}
N -560 100 -560 320 {lab=out}
N -460 120 -580 120 {lab=ibias}
N -580 120 -580 340 {lab=ibias}
N -460 140 -600 140 {lab=trim0}
N -600 140 -600 360 {lab=trim0}
N -460 160 -620 160 {lab=trim1}
N -620 160 -620 380 {lab=trim1}
N -460 180 -640 180 {lab=trim2}
N -640 180 -640 400 {lab=trim2}
N 0 -30 0 -40 {lab=vdd}
N 0 -40 30 -40 {lab=vdd}
N 30 -40 30 240 {lab=vdd}
N 0 30 0 260 {lab=0}
N 160 -30 160 -40 {lab=cm}
N 160 -40 190 -40 {lab=cm}
N 190 -40 190 300 {lab=cm}
N 160 30 160 260 {lab=0}
N 320 -30 320 -40 {lab=vdd}
N 320 -40 350 -40 {lab=vdd}
N 350 -40 350 240 {lab=vdd}
N 320 30 320 340 {lab=ibias}
N 480 -30 480 -40 {lab=trim0}
N 480 -40 510 -40 {lab=trim0}
N 510 -40 510 360 {lab=trim0}
N 480 30 480 260 {lab=0}
N 640 -30 640 -40 {lab=trim1}
N 640 -40 670 -40 {lab=trim1}
N 670 -40 670 380 {lab=trim1}
N 640 30 640 260 {lab=0}
N 800 -30 800 -40 {lab=trim2}
N 800 -40 830 -40 {lab=trim2}
N 830 -40 830 400 {lab=trim2}
N 800 30 800 260 {lab=0}
N 960 -30 960 -40 {lab=out}
N 960 -40 990 -40 {lab=out}
N 990 -40 990 320 {lab=out}
N 960 30 960 300 {lab=cm}
N 1120 -30 1120 -40 {lab=out}
N 1120 -40 1150 -40 {lab=out}
N 1150 -40 1150 320 {lab=out}
N 1120 30 1120 300 {lab=cm}
N 1280 -30 1280 -40 {lab=inp}
N 1280 -40 1310 -40 {lab=inp}
N 1310 -40 1310 280 {lab=inp}
N 1280 30 1280 300 {lab=cm}
N -480 240 350 240 {lab=vdd}
C {lab_wire.sym} 350 240 0 0 {name=l1 lab=vdd}
N -500 260 800 260 {lab=0}
C {lab_wire.sym} 800 260 0 0 {name=l2 lab=0}
N -520 280 1310 280 {lab=inp}
C {lab_wire.sym} 1310 280 0 0 {name=l3 lab=inp}
N -540 300 1280 300 {lab=cm}
C {lab_wire.sym} 1280 300 0 0 {name=l4 lab=cm}
N -560 320 1150 320 {lab=out}
C {lab_wire.sym} 1150 320 0 0 {name=l5 lab=out}
N -580 340 320 340 {lab=ibias}
C {lab_wire.sym} 320 340 0 0 {name=l6 lab=ibias}
N -600 360 510 360 {lab=trim0}
C {lab_wire.sym} 510 360 0 0 {name=l7 lab=trim0}
N -620 380 670 380 {lab=trim1}
C {lab_wire.sym} 670 380 0 0 {name=l8 lab=trim1}
N -640 400 830 400 {lab=trim2}
C {lab_wire.sym} 830 400 0 0 {name=l9 lab=trim2}
C {code_shown.sym} -400 460 0 0 {name=control only_toplevel=false value="
.control
alter vinp dc = -0.1
op
let low_v = v(out)
print low_v
alter vinp dc = 0.1
op
let high_v = v(vdd) - v(out)
print high_v
.endc
"}
