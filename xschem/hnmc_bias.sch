v {xschem version=3.4.5 file_version=1.2
* hnmc_bias    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_bias} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M100 l=2u w=58.89u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=cs1}
N -20 0 -20 120 {lab=pbt}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M5 l=2u w=45.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 120 {lab=pbt}
N 120 0 120 120 {lab=pbt}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=M7 l=2u w=8.96u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 140 {lab=pb}
N 260 0 260 140 {lab=pb}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M8 l=2u w=4.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 160 {lab=vcn}
N 400 0 400 140 {lab=pb}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M171 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 30 580 180 {lab=nbs}
N 540 0 540 140 {lab=pb}
N 580 -30 580 -100 {lab=vdd}
N 580 0 600 0 {lab=vdd}
N 600 0 600 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MDTAIL1 l=2u w=4.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 30 720 40 {lab=vdd}
N 720 40 780 40 {lab=vdd}
N 780 40 780 -100 {lab=vdd}
N 680 0 680 -100 {lab=vdd}
N 720 -30 720 -100 {lab=vdd}
N 720 0 740 0 {lab=vdd}
N 740 0 740 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MDTAIL2 l=2u w=4.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 30 860 40 {lab=vdd}
N 860 40 920 40 {lab=vdd}
N 920 40 920 -100 {lab=vdd}
N 820 0 820 -100 {lab=vdd}
N 860 -30 860 -100 {lab=vdd}
N 860 0 880 0 {lab=vdd}
N 880 0 880 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MDPMIRROR1 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 30 1000 40 {lab=vdd}
N 1000 40 1060 40 {lab=vdd}
N 1060 40 1060 -100 {lab=vdd}
N 960 0 960 -100 {lab=vdd}
N 1000 -30 1000 -100 {lab=vdd}
N 1000 0 1020 0 {lab=vdd}
N 1020 0 1020 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MDPMIRROR2 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 30 1140 40 {lab=vdd}
N 1140 40 1200 40 {lab=vdd}
N 1200 40 1200 -100 {lab=vdd}
N 1100 0 1100 -100 {lab=vdd}
N 1140 -30 1140 -100 {lab=vdd}
N 1140 0 1160 0 {lab=vdd}
N 1160 0 1160 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M530 l=4u w=27.36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 290 1280 200 {lab=cs5}
N 1240 320 1240 220 {lab=ibias}
N 1280 350 1280 420 {lab=vss}
N 1280 320 1300 320 {lab=vss}
N 1300 320 1300 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M3 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 290 1420 220 {lab=ibias}
N 1380 320 1380 220 {lab=ibias}
N 1420 350 1420 420 {lab=vss}
N 1420 320 1440 320 {lab=vss}
N 1440 320 1440 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=M6 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 290 1560 140 {lab=pb}
N 1520 320 1520 220 {lab=ibias}
N 1560 350 1560 420 {lab=vss}
N 1560 320 1580 320 {lab=vss}
N 1580 320 1580 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=M4 l=4u w=4.56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 290 1700 120 {lab=pbt}
N 1660 320 1660 220 {lab=ibias}
N 1700 350 1700 420 {lab=vss}
N 1700 320 1720 320 {lab=vss}
N 1720 320 1720 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 320 0 0 {name=M172 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 290 1840 180 {lab=nbs}
N 1800 320 1800 180 {lab=nbs}
N 1840 350 1840 420 {lab=vss}
N 1840 320 1860 320 {lab=vss}
N 1860 320 1860 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 320 0 0 {name=M9 l=1u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 290 1980 160 {lab=vcn}
N 1940 320 1940 160 {lab=vcn}
N 1980 350 1980 420 {lab=vss}
N 1980 320 2000 320 {lab=vss}
N 2000 320 2000 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MDNMIRROR1 l=4u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 290 2120 280 {lab=vss}
N 2120 280 2160 280 {lab=vss}
N 2160 280 2160 420 {lab=vss}
N 2080 320 2080 420 {lab=vss}
N 2120 350 2120 420 {lab=vss}
N 2120 320 2140 320 {lab=vss}
N 2140 320 2140 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=MDNMIRROR2 l=4u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 290 2260 280 {lab=vss}
N 2260 280 2300 280 {lab=vss}
N 2300 280 2300 420 {lab=vss}
N 2220 320 2220 420 {lab=vss}
N 2260 350 2260 420 {lab=vss}
N 2260 320 2280 320 {lab=vss}
N 2280 320 2280 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 320 0 0 {name=MDDIODES1 l=1u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 290 2400 280 {lab=vss}
N 2400 280 2440 280 {lab=vss}
N 2440 280 2440 420 {lab=vss}
N 2360 320 2360 420 {lab=vss}
N 2400 350 2400 420 {lab=vss}
N 2400 320 2420 320 {lab=vss}
N 2420 320 2420 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MDDIODES2 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 290 2540 280 {lab=vss}
N 2540 280 2580 280 {lab=vss}
N 2580 280 2580 420 {lab=vss}
N 2500 320 2500 420 {lab=vss}
N 2540 350 2540 420 {lab=vss}
N 2540 320 2560 320 {lab=vss}
N 2560 320 2560 420 {lab=vss}
N -120 -100 1200 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p7 lab=vdd}
N -120 100 20 100 {lab=cs1}
C {iopin.sym} -120 100 0 1 {name=p1 lab=cs1}
N -20 120 1700 120 {lab=pbt}
C {lab_wire.sym} -20 120 0 0 {name=l1 lab=pbt}
N -120 140 1560 140 {lab=pb}
C {iopin.sym} -120 140 0 1 {name=p2 lab=pb}
N -120 160 1980 160 {lab=vcn}
C {iopin.sym} -120 160 0 1 {name=p3 lab=vcn}
N -120 180 1840 180 {lab=nbs}
C {iopin.sym} -120 180 0 1 {name=p4 lab=nbs}
N -120 200 1280 200 {lab=cs5}
C {iopin.sym} -120 200 0 1 {name=p6 lab=cs5}
N -120 220 1660 220 {lab=ibias}
C {iopin.sym} -120 220 0 1 {name=p5 lab=ibias}
N -120 420 2580 420 {lab=vss}
C {iopin.sym} -120 420 0 1 {name=p8 lab=vss}
