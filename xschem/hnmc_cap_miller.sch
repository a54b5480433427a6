v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_miller    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=n1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n2a}
C {iopin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CM2A w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=n2a}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CM3_1 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CM3_2 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CM3_3 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CM3_4 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CM2B w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=n2b}
