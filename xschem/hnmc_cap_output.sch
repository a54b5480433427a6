v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_output    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=gp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CM1A_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CM1A_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CM1B_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CM1B_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=out}
