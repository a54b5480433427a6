v {xschem version=3.4.5 file_version=1.2
* hnmc_output_stage    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_output_stage} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M400 l=0.5u w=38.88u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=out}
N -20 0 -20 120 {lab=gp}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M560 l=0.5u w=9.72u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 140 {lab=sp}
N 120 0 120 120 {lab=gp}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDPMOS1 l=0.5u w=3.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 40 {lab=vdd}
N 300 40 360 40 {lab=vdd}
N 360 40 360 -100 {lab=vdd}
N 260 0 260 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MDPMOS2 l=0.5u w=3.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 40 {lab=vdd}
N 440 40 500 40 {lab=vdd}
N 500 40 500 -100 {lab=vdd}
N 400 0 400 -100 {lab=vdd}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=M410 l=0.5u w=14.36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 250 580 100 {lab=out}
N 540 280 540 160 {lab=gn}
N 580 310 580 380 {lab=vss}
N 580 280 600 280 {lab=vss}
N 600 280 600 380 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=M590 l=0.5u w=3.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 250 720 180 {lab=sn}
N 680 280 680 160 {lab=gn}
N 720 310 720 380 {lab=vss}
N 720 280 740 280 {lab=vss}
N 740 280 740 380 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=MDNMOS1 l=0.5u w=3.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 250 860 240 {lab=vss}
N 860 240 900 240 {lab=vss}
N 900 240 900 380 {lab=vss}
N 820 280 820 380 {lab=vss}
N 860 310 860 380 {lab=vss}
N 860 280 880 280 {lab=vss}
N 880 280 880 380 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 280 0 0 {name=MDNMOS2 l=0.5u w=3.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 250 1000 240 {lab=vss}
N 1000 240 1040 240 {lab=vss}
N 1040 240 1040 380 {lab=vss}
N 960 280 960 380 {lab=vss}
N 1000 310 1000 380 {lab=vss}
N 1000 280 1020 280 {lab=vss}
N 1020 280 1020 380 {lab=vss}
N -120 -100 500 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p6 lab=vdd}
N -120 100 580 100 {lab=out}
C {iopin.sym} -120 100 0 1 {name=p1 lab=out}
N -120 120 120 120 {lab=gp}
C {iopin.sym} -120 120 0 1 {name=p2 lab=gp}
N -120 140 160 140 {lab=sp}
C {iopin.sym} -120 140 0 1 {name=p4 lab=sp}
N -120 160 680 160 {lab=gn}
C {iopin.sym} -120 160 0 1 {name=p3 lab=gn}
N -120 180 720 180 {lab=sn}
C {iopin.sym} -120 180 0 1 {name=p5 lab=sn}
N -120 380 1040 380 {lab=vss}
C {iopin.sym} -120 380 0 1 {name=p7 lab=vss}
