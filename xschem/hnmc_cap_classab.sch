v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_classab    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=n2a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CAB_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CAB_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CAB_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CAB_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CAB_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CAB2_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CAB2_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CAB2_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l15 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1120 30 0 0 {name=l16 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CAB2_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CAB2_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1440 30 0 0 {name=l20 sig_type=std_logic lab=n2b}
