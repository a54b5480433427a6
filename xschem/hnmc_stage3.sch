v {xschem version=3.4.5 file_version=1.2
* hnmc_stage3    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_stage3} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M320 l=2u w=10.11u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=gp}
N -20 0 -20 120 {lab=pb}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M310 l=0.3u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 140 {lab=gn}
N 120 0 120 160 {lab=n2b}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDPMOS1 l=2u w=3.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 40 {lab=vdd}
N 300 40 360 40 {lab=vdd}
N 360 40 360 -100 {lab=vdd}
N 260 0 260 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MDPMOS2 l=2u w=3.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 40 {lab=vdd}
N 440 40 500 40 {lab=vdd}
N 500 40 500 -100 {lab=vdd}
N 400 0 400 -100 {lab=vdd}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M330 l=4u w=20.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 270 580 140 {lab=gn}
N 540 300 540 180 {lab=ibias}
N 580 330 580 400 {lab=vss}
N 580 300 600 300 {lab=vss}
N 600 300 600 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M300 l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 270 720 100 {lab=gp}
N 680 300 680 200 {lab=n2a}
N 720 330 720 400 {lab=vss}
N 720 300 740 300 {lab=vss}
N 740 300 740 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MDNMOS1 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 270 860 260 {lab=vss}
N 860 260 900 260 {lab=vss}
N 900 260 900 400 {lab=vss}
N 820 300 820 400 {lab=vss}
N 860 330 860 400 {lab=vss}
N 860 300 880 300 {lab=vss}
N 880 300 880 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MDNMOS2 l=4u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 270 1000 260 {lab=vss}
N 1000 260 1040 260 {lab=vss}
N 1040 260 1040 400 {lab=vss}
N 960 300 960 400 {lab=vss}
N 1000 330 1000 400 {lab=vss}
N 1000 300 1020 300 {lab=vss}
N 1020 300 1020 400 {lab=vss}
N -120 -100 500 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p7 lab=vdd}
N -120 100 720 100 {lab=gp}
C {iopin.sym} -120 100 0 1 {name=p3 lab=gp}
N -120 120 -20 120 {lab=pb}
C {iopin.sym} -120 120 0 1 {name=p4 lab=pb}
N -120 140 580 140 {lab=gn}
C {iopin.sym} -120 140 0 1 {name=p1 lab=gn}
N -120 160 120 160 {lab=n2b}
C {iopin.sym} -120 160 0 1 {name=p2 lab=n2b}
N -120 180 540 180 {lab=ibias}
C {iopin.sym} -120 180 0 1 {name=p6 lab=ibias}
N -120 200 680 200 {lab=n2a}
C {iopin.sym} -120 200 0 1 {name=p5 lab=n2a}
N -120 400 1040 400 {lab=vss}
C {iopin.sym} -120 400 0 1 {name=p8 lab=vss}
