v {xschem version=3.4.5 file_version=1.2
* hnmc_folding    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_folding} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M160 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=dm}
N -20 0 -20 100 {lab=dm}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M180 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 120 {lab=n1}
N 120 0 120 100 {lab=dm}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDMIRROR1 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 40 {lab=vdd}
N 300 40 360 40 {lab=vdd}
N 360 40 360 -100 {lab=vdd}
N 260 0 260 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MDMIRROR2 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 40 {lab=vdd}
N 440 40 500 40 {lab=vdd}
N 500 40 500 -100 {lab=vdd}
N 400 0 400 -100 {lab=vdd}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MDMIRROR3 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 30 580 40 {lab=vdd}
N 580 40 640 40 {lab=vdd}
N 640 40 640 -100 {lab=vdd}
N 540 0 540 -100 {lab=vdd}
N 580 -30 580 -100 {lab=vdd}
N 580 0 600 0 {lab=vdd}
N 600 0 600 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MDMIRROR4 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 30 720 40 {lab=vdd}
N 720 40 780 40 {lab=vdd}
N 780 40 780 -100 {lab=vdd}
N 680 0 680 -100 {lab=vdd}
N 720 -30 720 -100 {lab=vdd}
N 720 0 740 0 {lab=vdd}
N 740 0 740 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M130 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 270 860 120 {lab=n1}
N 820 300 820 140 {lab=vcn}
N 860 330 860 340 {lab=fa}
N 860 340 920 340 {lab=fa}
N 920 340 920 160 {lab=fa}
N 860 300 880 300 {lab=vss}
N 880 300 880 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=M150 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 270 1000 100 {lab=dm}
N 960 300 960 140 {lab=vcn}
N 1000 330 1000 340 {lab=fb}
N 1000 340 1060 340 {lab=fb}
N 1060 340 1060 180 {lab=fb}
N 1000 300 1020 300 {lab=vss}
N 1020 300 1020 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=M170 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 270 1140 160 {lab=fa}
N 1100 300 1100 200 {lab=nbs}
N 1140 330 1140 400 {lab=vss}
N 1140 300 1160 300 {lab=vss}
N 1160 300 1160 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M190 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 270 1280 180 {lab=fb}
N 1240 300 1240 200 {lab=nbs}
N 1280 330 1280 400 {lab=vss}
N 1280 300 1300 300 {lab=vss}
N 1300 300 1300 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MDCASCODES1 l=2u w=3.73u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 270 1420 260 {lab=vss}
N 1420 260 1460 260 {lab=vss}
N 1460 260 1460 400 {lab=vss}
N 1380 300 1380 400 {lab=vss}
N 1420 330 1420 400 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N 1440 300 1440 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=MDCASCODES2 l=2u w=3.73u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 270 1560 260 {lab=vss}
N 1560 260 1600 260 {lab=vss}
N 1600 260 1600 400 {lab=vss}
N 1520 300 1520 400 {lab=vss}
N 1560 330 1560 400 {lab=vss}
N 1560 300 1580 300 {lab=vss}
N 1580 300 1580 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MDSINKS1 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 270 1700 260 {lab=vss}
N 1700 260 1740 260 {lab=vss}
N 1740 260 1740 400 {lab=vss}
N 1660 300 1660 400 {lab=vss}
N 1700 330 1700 400 {lab=vss}
N 1700 300 1720 300 {lab=vss}
N 1720 300 1720 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 300 0 0 {name=MDSINKS2 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 270 1840 260 {lab=vss}
N 1840 260 1880 260 {lab=vss}
N 1880 260 1880 400 {lab=vss}
N 1800 300 1800 400 {lab=vss}
N 1840 330 1840 400 {lab=vss}
N 1840 300 1860 300 {lab=vss}
N 1860 300 1860 400 {lab=vss}
N -120 -100 780 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p6 lab=vdd}
N -20 100 1000 100 {lab=dm}
C {lab_wire.sym} -20 100 0 0 {name=l1 lab=dm}
N -120 120 860 120 {lab=n1}
C {iopin.sym} -120 120 0 1 {name=p1 lab=n1}
N -120 140 960 140 {lab=vcn}
C {iopin.sym} -120 140 0 1 {name=p2 lab=vcn}
N -120 160 1140 160 {lab=fa}
C {iopin.sym} -120 160 0 1 {name=p3 lab=fa}
N -120 180 1280 180 {lab=fb}
C {iopin.sym} -120 180 0 1 {name=p4 lab=fb}
N -120 200 1240 200 {lab=nbs}
C {iopin.sym} -120 200 0 1 {name=p5 lab=nbs}
N -120 400 1880 400 {lab=vss}
C {iopin.sym} -120 400 0 1 {name=p7 lab=vss}
