v {xschem version=3.4.5 file_version=1.2
* hnmc_selector    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ds}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vsp}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cs5}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vsn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=dr}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vref}
C {iopin.sym} -200 240 0 0 {name=p7 lab=isp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M510 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ds}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M520 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=ds}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M500 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=dr}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M501 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=dr}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M570 l=1u w=10.83u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=isp}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=isp}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M580 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=isp}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MDSELECTOR1 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MDSELECTOR2 l=1u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MDSENSE1 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MDSENSE2 l=1u w=3.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=vss}
