v {xschem version=3.4.5 file_version=1.2
* hnmc_trim    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ibias}
C {iopin.sym} -200 80 0 0 {name=p3 lab=trim0}
C {iopin.sym} -200 120 0 0 {name=p4 lab=trim1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=trim2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M600 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M601 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M602 l=4u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=t2}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M603 l=4u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=t3}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M611 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=t1}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M612 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M613 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MDLEGS1 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MDLEGS2 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MDSWITCHES1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDSWITCHES2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vss}
