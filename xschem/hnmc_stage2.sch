v {xschem version=3.4.5 file_version=1.2
* hnmc_stage2    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=n2a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n1}
C {iopin.sym} -200 80 0 0 {name=p3 lab=n2b}
C {iopin.sym} -200 120 0 0 {name=p4 lab=pb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M240 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n2a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M250 l=1u w=6.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M260 l=2u w=80.41u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M270 l=2u w=89.11u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MDLOADS1 l=2u w=4.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MDLOADS2 l=2u w=4.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MDPAIR1 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MDPAIR2 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MDPAIR3 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MDPAIR4 l=1u w=3.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vss}
