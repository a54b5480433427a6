v {xschem version=3.4.5 file_version=1.2
* hnmc_stage2    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_stage2} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M270 l=2u w=89.11u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=n2b}
N -20 0 -20 120 {lab=pb}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M260 l=2u w=80.41u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 140 {lab=n2a}
N 120 0 120 120 {lab=pb}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDLOADS1 l=2u w=4.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 40 {lab=vdd}
N 300 40 360 40 {lab=vdd}
N 360 40 360 -100 {lab=vdd}
N 260 0 260 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MDLOADS2 l=2u w=4.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 40 {lab=vdd}
N 440 40 500 40 {lab=vdd}
N 500 40 500 -100 {lab=vdd}
N 400 0 400 -100 {lab=vdd}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=M240 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 230 580 140 {lab=n2a}
N 540 260 540 160 {lab=n1}
N 580 290 580 360 {lab=vss}
N 580 260 600 260 {lab=vss}
N 600 260 600 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M250 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 230 720 100 {lab=n2b}
N 680 260 680 160 {lab=n1}
N 720 290 720 360 {lab=vss}
N 720 260 740 260 {lab=vss}
N 740 260 740 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MDPAIR1 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 230 860 220 {lab=vss}
N 860 220 900 220 {lab=vss}
N 900 220 900 360 {lab=vss}
N 820 260 820 360 {lab=vss}
N 860 290 860 360 {lab=vss}
N 860 260 880 260 {lab=vss}
N 880 260 880 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 260 0 0 {name=MDPAIR2 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 230 1000 220 {lab=vss}
N 1000 220 1040 220 {lab=vss}
N 1040 220 1040 360 {lab=vss}
N 960 260 960 360 {lab=vss}
N 1000 290 1000 360 {lab=vss}
N 1000 260 1020 260 {lab=vss}
N 1020 260 1020 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=MDPAIR3 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 230 1140 220 {lab=vss}
N 1140 220 1180 220 {lab=vss}
N 1180 220 1180 360 {lab=vss}
N 1100 260 1100 360 {lab=vss}
N 1140 290 1140 360 {lab=vss}
N 1140 260 1160 260 {lab=vss}
N 1160 260 1160 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MDPAIR4 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 230 1280 220 {lab=vss}
N 1280 220 1320 220 {lab=vss}
N 1320 220 1320 360 {lab=vss}
N 1240 260 1240 360 {lab=vss}
N 1280 290 1280 360 {lab=vss}
N 1280 260 1300 260 {lab=vss}
N 1300 260 1300 360 {lab=vss}
N -120 -100 500 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p5 lab=vdd}
N -120 100 720 100 {lab=n2b}
C {iopin.sym} -120 100 0 1 {name=p3 lab=n2b}
N -120 120 120 120 {lab=pb}
C {iopin.sym} -120 120 0 1 {name=p4 lab=pb}
N -120 140 580 140 {lab=n2a}
C {iopin.sym} -120 140 0 1 {name=p1 lab=n2a}
N -120 160 680 160 {lab=n1}
C {iopin.sym} -120 160 0 1 {name=p2 lab=n1}
N -120 360 1320 360 {lab=vss}
C {iopin.sym} -120 360 0 1 {name=p6 lab=vss}
