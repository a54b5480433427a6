v {xschem version=3.4.5 file_version=1.2
* hnmc_classab_mirror    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_classab_mirror} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M503 l=0.3u w=21.24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=ds}
N -20 0 -20 100 {lab=ds}
N 20 -30 20 -100 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M513 l=0.3u w=21.24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 120 {lab=dr}
N 120 0 120 120 {lab=dr}
N 160 -30 160 -100 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=M504 l=0.3u w=38.94u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 140 {lab=n2a}
N 260 0 260 100 {lab=ds}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M514 l=0.3u w=38.94u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 160 {lab=n2b}
N 400 0 400 120 {lab=dr}
N 440 -30 440 -100 {lab=vdd}
N 440 0 460 0 {lab=vdd}
N 460 0 460 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M502 l=0.3u w=7.08u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 30 580 180 {lab=gn}
N 540 0 540 100 {lab=ds}
N 580 -30 580 -100 {lab=vdd}
N 580 0 600 0 {lab=vdd}
N 600 0 600 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M512 l=0.3u w=7.08u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 30 720 200 {lab=gp}
N 680 0 680 120 {lab=dr}
N 720 -30 720 -100 {lab=vdd}
N 720 0 740 0 {lab=vdd}
N 740 0 740 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MDMIRROR1 l=0.3u w=3.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 30 860 40 {lab=vdd}
N 860 40 920 40 {lab=vdd}
N 920 40 920 -100 {lab=vdd}
N 820 0 820 -100 {lab=vdd}
N 860 -30 860 -100 {lab=vdd}
N 860 0 880 0 {lab=vdd}
N 880 0 880 -100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MDMIRROR2 l=0.3u w=3.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 30 1000 40 {lab=vdd}
N 1000 40 1060 40 {lab=vdd}
N 1060 40 1060 -100 {lab=vdd}
N 960 0 960 -100 {lab=vdd}
N 1000 -30 1000 -100 {lab=vdd}
N 1000 0 1020 0 {lab=vdd}
N 1020 0 1020 -100 {lab=vdd}
N -120 -100 1060 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p7 lab=vdd}
N -120 100 540 100 {lab=ds}
C {iopin.sym} -120 100 0 1 {name=p1 lab=ds}
N -120 120 680 120 {lab=dr}
C {iopin.sym} -120 120 0 1 {name=p2 lab=dr}
N -120 140 300 140 {lab=n2a}
C {iopin.sym} -120 140 0 1 {name=p3 lab=n2a}
N -120 160 440 160 {lab=n2b}
C {iopin.sym} -120 160 0 1 {name=p4 lab=n2b}
N -120 180 580 180 {lab=gn}
C {iopin.sym} -120 180 0 1 {name=p5 lab=gn}
N -120 200 720 200 {lab=gp}
C {iopin.sym} -120 200 0 1 {name=p6 lab=gp}
