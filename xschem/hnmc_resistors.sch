v {xschem version=3.4.5 file_version=1.2
* hnmc_resistors    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vsp}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vsn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R560 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rp}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R561 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=rp}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=vsp}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R590 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=vsn}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R500 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=rr}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R501 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=rr}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDMATCHED1 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RDMATCHED2 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=vss}
