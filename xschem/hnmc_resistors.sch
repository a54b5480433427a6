v {xschem version=3.4.5 file_version=1.2
* hnmc_resistors    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_resistors} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R560 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 0 250 0 -100 {lab=vdd}
N 0 310 0 320 {lab=rp}
N 0 320 60 320 {lab=rp}
N 60 320 60 100 {lab=rp}
C {sg13g2_pr/rppd.sym} 140 280 0 0 {name=R561 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 140 250 140 100 {lab=rp}
N 140 310 140 320 {lab=vsp}
N 140 320 200 320 {lab=vsp}
N 200 320 200 120 {lab=vsp}
C {sg13g2_pr/rppd.sym} 280 280 0 0 {name=R590 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 280 250 280 -100 {lab=vdd}
N 280 310 280 320 {lab=vsn}
N 280 320 340 320 {lab=vsn}
N 340 320 340 140 {lab=vsn}
C {sg13g2_pr/rppd.sym} 420 280 0 0 {name=R500 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 420 250 420 -100 {lab=vdd}
N 420 310 420 320 {lab=rr}
N 420 320 480 320 {lab=rr}
N 480 320 480 160 {lab=rr}
C {sg13g2_pr/rppd.sym} 560 280 0 0 {name=R501 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 560 250 560 160 {lab=rr}
N 560 310 560 320 {lab=vref}
N 560 320 620 320 {lab=vref}
N 620 320 620 180 {lab=vref}
C {sg13g2_pr/rppd.sym} 700 280 0 0 {name=RDMATCHED1 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 700 250 700 240 {lab=vss}
N 700 240 740 240 {lab=vss}
N 740 240 740 380 {lab=vss}
N 700 310 700 380 {lab=vss}
C {sg13g2_pr/rppd.sym} 840 280 0 0 {name=RDMATCHED2 w=1u l=56.52u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 840 250 840 240 {lab=vss}
N 840 240 880 240 {lab=vss}
N 880 240 880 380 {lab=vss}
N 840 310 840 380 {lab=vss}
N -120 -100 420 -100 {lab=vdd}
C {iopin.sym} -120 -100 0 1 {name=p1 lab=vdd}
N 60 100 140 100 {lab=rp}
C {lab_wire.sym} 60 100 0 0 {name=l1 lab=rp}
N -120 120 200 120 {lab=vsp}
C {iopin.sym} -120 120 0 1 {name=p2 lab=vsp}
N -120 140 340 140 {lab=vsn}
C {iopin.sym} -120 140 0 1 {name=p3 lab=vsn}
N 480 160 560 160 {lab=rr}
C {lab_wire.sym} 480 160 0 0 {name=l2 lab=rr}
N -120 180 620 180 {lab=vref}
C {iopin.sym} -120 180 0 1 {name=p4 lab=vref}
N -120 380 880 380 {lab=vss}
C {iopin.sym} -120 380 0 1 {name=p5 lab=vss}
