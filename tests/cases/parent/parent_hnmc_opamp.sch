v {xschem version=3.4.5 file_version=1.2
* parent_hnmc_opamp.sch    user design around the amplifier symbol
}
G {}
K {}
V {}
S {}
E {}
C {hnmc_opamp.sym} 0 0 0 0 {name=xamp}
N -60 20 -120 20 {lab=avdd}
C {lab_pin.sym} -120 20 0 0 {name=l1 lab=avdd}
N -60 40 -120 40 {lab=agnd}
C {lab_pin.sym} -120 40 0 0 {name=l2 lab=agnd}
N -60 60 -120 60 {lab=sense_p}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=sense_p}
N -60 80 -120 80 {lab=sense_n}
C {lab_pin.sym} -120 80 0 0 {name=l4 lab=sense_n}
N -60 100 -120 100 {lab=amp_out}
C {lab_pin.sym} -120 100 0 0 {name=l5 lab=amp_out}
N -60 120 -120 120 {lab=iref}
C {lab_pin.sym} -120 120 0 0 {name=l6 lab=iref}
N -60 140 -120 140 {lab=t0}
C {lab_pin.sym} -120 140 0 0 {name=l7 lab=t0}
N -60 160 -120 160 {lab=t1}
C {lab_pin.sym} -120 160 0 0 {name=l8 lab=t1}
N -60 180 -120 180 {lab=t2}
C {lab_pin.sym} -120 180 0 0 {name=l9 lab=t2}
C {res.sym} 160 130 0 0 {name=Rload value=10k}
N 160 100 160 80 {lab=amp_out}
C {lab_pin.sym} 160 80 3 0 {name=l10 lab=amp_out}
N 160 160 160 180 {lab=agnd}
C {lab_pin.sym} 160 180 1 0 {name=l11 lab=agnd}
C {vsource.sym} 280 130 0 0 {name=Vsupply value=1.2}
N 280 100 280 80 {lab=avdd}
C {lab_pin.sym} 280 80 3 0 {name=l12 lab=avdd}
N 280 160 280 180 {lab=agnd}
C {lab_pin.sym} 280 180 1 0 {name=l13 lab=agnd}
