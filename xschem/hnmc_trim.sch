v {xschem version=3.4.5 file_version=1.2
* hnmc_trim    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_trim} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M600 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 100 {lab=vref}
N -20 340 -20 120 {lab=ibias}
N 20 370 20 440 {lab=vss}
N 20 340 40 340 {lab=vss}
N 40 340 40 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 340 0 0 {name=M603 l=4u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 310 160 140 {lab=t3}
N 120 340 120 120 {lab=ibias}
N 160 370 160 440 {lab=vss}
N 160 340 180 340 {lab=vss}
N 180 340 180 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 340 0 0 {name=M602 l=4u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 310 300 160 {lab=t2}
N 260 340 260 120 {lab=ibias}
N 300 370 300 440 {lab=vss}
N 300 340 320 340 {lab=vss}
N 320 340 320 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=M601 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 310 440 180 {lab=t1}
N 400 340 400 120 {lab=ibias}
N 440 370 440 440 {lab=vss}
N 440 340 460 340 {lab=vss}
N 460 340 460 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=M611 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 310 580 100 {lab=vref}
N 540 340 540 200 {lab=trim0}
N 580 370 580 380 {lab=t1}
N 580 380 640 380 {lab=t1}
N 640 380 640 180 {lab=t1}
N 580 340 600 340 {lab=vss}
N 600 340 600 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M612 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 310 720 100 {lab=vref}
N 680 340 680 220 {lab=trim1}
N 720 370 720 380 {lab=t2}
N 720 380 780 380 {lab=t2}
N 780 380 780 160 {lab=t2}
N 720 340 740 340 {lab=vss}
N 740 340 740 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=M613 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 310 860 100 {lab=vref}
N 820 340 820 240 {lab=trim2}
N 860 370 860 380 {lab=t3}
N 860 380 920 380 {lab=t3}
N 920 380 920 140 {lab=t3}
N 860 340 880 340 {lab=vss}
N 880 340 880 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=MDLEGS1 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 310 1000 300 {lab=vss}
N 1000 300 1040 300 {lab=vss}
N 1040 300 1040 440 {lab=vss}
N 960 340 960 440 {lab=vss}
N 1000 370 1000 440 {lab=vss}
N 1000 340 1020 340 {lab=vss}
N 1020 340 1020 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=MDLEGS2 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 310 1140 300 {lab=vss}
N 1140 300 1180 300 {lab=vss}
N 1180 300 1180 440 {lab=vss}
N 1100 340 1100 440 {lab=vss}
N 1140 370 1140 440 {lab=vss}
N 1140 340 1160 340 {lab=vss}
N 1160 340 1160 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=MDSWITCHES1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 310 1280 300 {lab=vss}
N 1280 300 1320 300 {lab=vss}
N 1320 300 1320 440 {lab=vss}
N 1240 340 1240 440 {lab=vss}
N 1280 370 1280 440 {lab=vss}
N 1280 340 1300 340 {lab=vss}
N 1300 340 1300 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=MDSWITCHES2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 310 1420 300 {lab=vss}
N 1420 300 1460 300 {lab=vss}
N 1460 300 1460 440 {lab=vss}
N 1380 340 1380 440 {lab=vss}
N 1420 370 1420 440 {lab=vss}
N 1420 340 1440 340 {lab=vss}
N 1440 340 1440 440 {lab=vss}
N -120 100 860 100 {lab=vref}
C {iopin.sym} -120 100 0 1 {name=p1 lab=vref}
N -120 120 400 120 {lab=ibias}
C {iopin.sym} -120 120 0 1 {name=p2 lab=ibias}
N 160 140 920 140 {lab=t3}
C {lab_wire.sym} 160 140 0 0 {name=l1 lab=t3}
N 300 160 780 160 {lab=t2}
C {lab_wire.sym} 300 160 0 0 {name=l2 lab=t2}
N 440 180 640 180 {lab=t1}
C {lab_wire.sym} 440 180 0 0 {name=l3 lab=t1}
N -120 200 540 200 {lab=trim0}
C {iopin.sym} -120 200 0 1 {name=p3 lab=trim0}
N -120 220 680 220 {lab=trim1}
C {iopin.sym} -120 220 0 1 {name=p4 lab=trim1}
N -120 240 820 240 {lab=trim2}
C {iopin.sym} -120 240 0 1 {name=p5 lab=trim2}
N -120 440 1460 440 {lab=vss}
C {iopin.sym} -120 440 0 1 {name=p6 lab=vss}
