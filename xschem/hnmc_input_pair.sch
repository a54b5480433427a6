v {xschem version=3.4.5 file_version=1.2
* hnmc_input_pair    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=d1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=d2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M110 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M120 l=0.5u w=76.48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MDPAIR1 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 -30 0 1 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MDPAIR2 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=s}
C {lab_pin.sym} 500 -30 0 1 {name=l15 sig_type=std_logic lab=s}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MDPAIR3 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 660 -30 0 1 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MDPAIR4 l=0.5u w=4.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=s}
