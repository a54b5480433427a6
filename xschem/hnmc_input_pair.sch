v {xschem version=3.4.5 file_version=1.2
* hnmc_input_pair    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_input_pair} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M110 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 100 {lab=d1}
N -20 0 -20 120 {lab=inp}
N 20 -30 20 -40 {lab=s}
N 20 -40 60 -40 {lab=s}
N 60 -40 60 140 {lab=s}
N 20 0 40 0 {lab=s}
N 40 0 40 140 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M120 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 30 160 160 {lab=d2}
N 120 0 120 180 {lab=inn}
N 160 -30 160 -40 {lab=s}
N 160 -40 200 -40 {lab=s}
N 200 -40 200 140 {lab=s}
N 160 0 180 0 {lab=s}
N 180 0 180 140 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDPAIR1 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 30 300 140 {lab=s}
N 260 0 260 140 {lab=s}
N 300 -30 300 -40 {lab=s}
N 300 -40 340 -40 {lab=s}
N 340 -40 340 140 {lab=s}
N 300 0 320 0 {lab=s}
N 320 0 320 140 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MDPAIR2 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 30 440 140 {lab=s}
N 400 0 400 140 {lab=s}
N 440 -30 440 -40 {lab=s}
N 440 -40 480 -40 {lab=s}
N 480 -40 480 140 {lab=s}
N 440 0 460 0 {lab=s}
N 460 0 460 140 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MDPAIR3 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 30 580 140 {lab=s}
N 540 0 540 140 {lab=s}
N 580 -30 580 -40 {lab=s}
N 580 -40 620 -40 {lab=s}
N 620 -40 620 140 {lab=s}
N 580 0 600 0 {lab=s}
N 600 0 600 140 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MDPAIR4 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 30 720 140 {lab=s}
N 680 0 680 140 {lab=s}
N 720 -30 720 -40 {lab=s}
N 720 -40 760 -40 {lab=s}
N 760 -40 760 140 {lab=s}
N 720 0 740 0 {lab=s}
N 740 0 740 140 {lab=s}
N -120 100 20 100 {lab=d1}
C {iopin.sym} -120 100 0 1 {name=p3 lab=d1}
N -120 120 -20 120 {lab=inp}
C {iopin.sym} -120 120 0 1 {name=p1 lab=inp}
N -120 140 760 140 {lab=s}
C {iopin.sym} -120 140 0 1 {name=p5 lab=s}
N -120 160 160 160 {lab=d2}
C {iopin.sym} -120 160 0 1 {name=p4 lab=d2}
N -120 180 120 180 {lab=inn}
C {iopin.sym} -120 180 0 1 {name=p2 lab=inn}
