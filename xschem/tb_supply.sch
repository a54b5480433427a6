v {xschem version=3.4.5 file_version=1.2
* tb_supply    written by laz-nester schematic from the sizing, do not edit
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
N -460 20 -480 20 {lab=vdd}
N -480 20 -480 240 {lab=vdd}
N -460 40 -500 40 {lab=0}
N -500 40 -500 260 {lab=0}
N -460 60 -520 60 {lab=cm}
N -520 60 -520 280 {lab=cm}
N -460 80 -540 80 {lab=out}
N -540 80 -540 300 {lab=out}
N -460 100 -560 100 {lab=out}
N -560 100 -560 300 {lab=out}
N -460 120 -580 120 {lab=ibias}
N -580 120 -580 320 {lab=ibias}
N -460 140 -600 140 {lab=trim0}
N -600 140 -600 340 {lab=trim0}
N -460 160 -620 160 {lab=trim1}
N -620 160 -620 360 {lab=trim1}
N -460 180 -640 180 {lab=trim2}
N -640 180 -640 380 {lab=trim2}
N 0 -30 0 -40 {lab=vdd}
N 0 -40 30 -40 {lab=vdd}
N 30 -40 30 240 {lab=vdd}
N 0 30 0 260 {lab=0}
N 160 -30 160 -40 {lab=cm}
N 160 -40 190 -40 {lab=cm}
N 190 -40 190 280 {lab=cm}
N 160 30 160 260 {lab=0}
N 320 -30 320 -40 {lab=vdd}
N 320 -40 350 -40 {lab=vdd}
N 350 -40 350 240 {lab=vdd}
N 320 30 320 320 {lab=ibias}
N 480 -30 480 -40 {lab=trim0}
N 480 -40 510 -40 {lab=trim0}
N 510 -40 510 340 {lab=trim0}
N 480 30 480 260 {lab=0}
N 640 -30 640 -40 {lab=trim1}
N 640 -40 670 -40 {lab=trim1}
N 670 -40 670 360 {lab=trim1}
N 640 30 640 260 {lab=0}
N 800 -30 800 -40 {lab=trim2}
N 800 -40 830 -40 {lab=trim2}
N 830 -40 830 380 {lab=trim2}
N 800 30 800 260 {lab=0}
N 960 -30 960 -40 {lab=out}
N 960 -40 990 -40 {lab=out}
N 990 -40 990 300 {lab=out}
N 960 30 960 280 {lab=cm}
N 1120 -30 1120 -40 {lab=out}
N 1120 -40 1150 -40 {lab=out}
N 1150 -40 1150 300 {lab=out}
N 1120 30 1120 280 {lab=cm}
N -480 240 350 240 {lab=vdd}
C {lab_wire.sym} 350 240 0 0 {name=l1 lab=vdd}
N -500 260 800 260 {lab=0}
C {lab_wire.sym} 800 260 0 0 {name=l2 lab=0}
N -520 280 1120 280 {lab=cm}
C {lab_wire.sym} 1120 280 0 0 {name=l3 lab=cm}
N -560 300 1150 300 {lab=out}
C {lab_wire.sym} 1150 300 0 0 {name=l4 lab=out}
N -580 320 320 320 {lab=ibias}
C {lab_wire.sym} 320 320 0 0 {name=l5 lab=ibias}
N -600 340 510 340 {lab=trim0}
C {lab_wire.sym} 510 340 0 0 {name=l6 lab=trim0}
N -620 360 670 360 {lab=trim1}
C {lab_wire.sym} 670 360 0 0 {name=l7 lab=trim1}
N -640 380 830 380 {lab=trim2}
C {lab_wire.sym} 830 380 0 0 {name=l8 lab=trim2}
C {code_shown.sym} -400 440 0 0 {name=control only_toplevel=false value="
.control
op
let idd_ua = -1e6*(i(vvdd) + i(vtrim0) + i(vtrim1))
print idd_ua
.endc
"}
