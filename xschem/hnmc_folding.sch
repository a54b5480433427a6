v {xschem version=3.4.5 file_version=1.2
* hnmc_folding    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=n1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vcn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=fa}
C {iopin.sym} -200 120 0 0 {name=p4 lab=fb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=nbs}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M160 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=dm}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M180 l=1u w=4.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=dm}
C {lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M130 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=fa}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M150 l=2u w=18.65u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=dm}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M170 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=fa}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M190 l=2u w=5.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MDMIRROR1 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MDMIRROR2 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MDMIRROR3 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MDMIRROR4 l=1u w=2.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDCASCODES1 l=2u w=3.73u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MDCASCODES2 l=2u w=3.73u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MDSINKS1 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MDSINKS2 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l56 sig_type=std_logic lab=vss}
