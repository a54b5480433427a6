v {xschem version=3.4.5 file_version=1.2
* hnmc_bias    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=cs1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=pb}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vcn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=nbs}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 200 0 0 {name=p6 lab=cs5}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=2u w=45.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pbt}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M100 l=2u w=58.89u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M7 l=2u w=8.96u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M8 l=2u w=4.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M171 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=4u w=4.56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=pbt}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M6 l=4u w=9.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M530 l=4u w=27.36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M9 l=1u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M172 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MDTAIL1 l=2u w=4.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MDTAIL2 l=2u w=4.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MDPMIRROR1 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MDPMIRROR2 l=2u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -30 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MDNMIRROR1 l=4u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MDNMIRROR2 l=4u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=MDDIODES1 l=1u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MDDIODES2 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 0 0 1 {name=l76 sig_type=std_logic lab=vss}
