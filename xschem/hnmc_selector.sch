v {xschem version=3.4.5 file_version=1.2
* hnmc_selector    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_selector} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M510 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 290 20 100 {lab=ds}
N -20 320 -20 120 {lab=vsp}
N 20 350 20 360 {lab=cs5}
N 20 360 80 360 {lab=cs5}
N 80 360 80 140 {lab=cs5}
N 20 320 40 320 {lab=vss}
N 40 320 40 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 320 0 0 {name=M500 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 290 160 160 {lab=dr}
N 120 320 120 180 {lab=vref}
N 160 350 160 360 {lab=cs5}
N 160 360 220 360 {lab=cs5}
N 220 360 220 140 {lab=cs5}
N 160 320 180 320 {lab=vss}
N 180 320 180 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=M501 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 290 300 160 {lab=dr}
N 260 320 260 180 {lab=vref}
N 300 350 300 360 {lab=cs5}
N 300 360 360 360 {lab=cs5}
N 360 360 360 140 {lab=cs5}
N 300 320 320 320 {lab=vss}
N 320 320 320 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=M520 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 290 440 100 {lab=ds}
N 400 320 400 200 {lab=vsn}
N 440 350 440 360 {lab=cs5}
N 440 360 500 360 {lab=cs5}
N 500 360 500 140 {lab=cs5}
N 440 320 460 320 {lab=vss}
N 460 320 460 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=M570 l=1u w=10.83u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 290 580 220 {lab=isp}
N 540 320 540 220 {lab=isp}
N 580 350 580 420 {lab=vss}
N 580 320 600 320 {lab=vss}
N 600 320 600 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=M580 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 290 720 120 {lab=vsp}
N 680 320 680 220 {lab=isp}
N 720 350 720 420 {lab=vss}
N 720 320 740 320 {lab=vss}
N 740 320 740 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MDSELECTOR1 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 290 860 280 {lab=vss}
N 860 280 900 280 {lab=vss}
N 900 280 900 420 {lab=vss}
N 820 320 820 420 {lab=vss}
N 860 350 860 420 {lab=vss}
N 860 320 880 320 {lab=vss}
N 880 320 880 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MDSELECTOR2 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 290 1000 280 {lab=vss}
N 1000 280 1040 280 {lab=vss}
N 1040 280 1040 420 {lab=vss}
N 960 320 960 420 {lab=vss}
N 1000 350 1000 420 {lab=vss}
N 1000 320 1020 320 {lab=vss}
N 1020 320 1020 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=MDSENSE1 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 290 1140 280 {lab=vss}
N 1140 280 1180 280 {lab=vss}
N 1180 280 1180 420 {lab=vss}
N 1100 320 1100 420 {lab=vss}
N 1140 350 1140 420 {lab=vss}
N 1140 320 1160 320 {lab=vss}
N 1160 320 1160 420 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MDSENSE2 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 290 1280 280 {lab=vss}
N 1280 280 1320 280 {lab=vss}
N 1320 280 1320 420 {lab=vss}
N 1240 320 1240 420 {lab=vss}
N 1280 350 1280 420 {lab=vss}
N 1280 320 1300 320 {lab=vss}
N 1300 320 1300 420 {lab=vss}
N -120 100 440 100 {lab=ds}
C {iopin.sym} -120 100 0 1 {name=p1 lab=ds}
N -120 120 720 120 {lab=vsp}
C {iopin.sym} -120 120 0 1 {name=p2 lab=vsp}
N -120 140 500 140 {lab=cs5}
C {iopin.sym} -120 140 0 1 {name=p3 lab=cs5}
N -120 160 300 160 {lab=dr}
C {iopin.sym} -120 160 0 1 {name=p5 lab=dr}
N -120 180 260 180 {lab=vref}
C {iopin.sym} -120 180 0 1 {name=p6 lab=vref}
N -120 200 400 200 {lab=vsn}
C {iopin.sym} -120 200 0 1 {name=p4 lab=vsn}
N -120 220 680 220 {lab=isp}
C {iopin.sym} -120 220 0 1 {name=p7 lab=isp}
N -120 420 1320 420 {lab=vss}
C {iopin.sym} -120 420 0 1 {name=p8 lab=vss}
