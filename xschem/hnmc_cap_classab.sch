v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_classab    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_cap_classab} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CAB_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 0 190 0 100 {lab=n2a}
N 0 250 0 260 {lab=n2b}
N 0 260 60 260 {lab=n2b}
N 60 260 60 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 140 220 0 0 {name=CAB_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 140 190 140 100 {lab=n2a}
N 140 250 140 260 {lab=n2b}
N 140 260 200 260 {lab=n2b}
N 200 260 200 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 280 220 0 0 {name=CAB_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 280 190 280 100 {lab=n2a}
N 280 250 280 260 {lab=n2b}
N 280 260 340 260 {lab=n2b}
N 340 260 340 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 420 220 0 0 {name=CAB_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 420 190 420 100 {lab=n2a}
N 420 250 420 260 {lab=n2b}
N 420 260 480 260 {lab=n2b}
N 480 260 480 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 560 220 0 0 {name=CAB_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 560 190 560 100 {lab=n2a}
N 560 250 560 260 {lab=n2b}
N 560 260 620 260 {lab=n2b}
N 620 260 620 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=CAB2_1 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 700 190 700 100 {lab=n2a}
N 700 250 700 260 {lab=n2b}
N 700 260 760 260 {lab=n2b}
N 760 260 760 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 840 220 0 0 {name=CAB2_2 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 840 190 840 100 {lab=n2a}
N 840 250 840 260 {lab=n2b}
N 840 260 900 260 {lab=n2b}
N 900 260 900 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 980 220 0 0 {name=CAB2_3 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 980 190 980 100 {lab=n2a}
N 980 250 980 260 {lab=n2b}
N 980 260 1040 260 {lab=n2b}
N 1040 260 1040 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 1120 220 0 0 {name=CAB2_4 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 1120 190 1120 100 {lab=n2a}
N 1120 250 1120 260 {lab=n2b}
N 1120 260 1180 260 {lab=n2b}
N 1180 260 1180 120 {lab=n2b}
C {sg13g2_pr/cap_cmim.sym} 1260 220 0 0 {name=CAB2_5 w=28.2u l=28.2u m=1 model=cap_cmim spiceprefix=X}
N 1260 190 1260 100 {lab=n2a}
N 1260 250 1260 260 {lab=n2b}
N 1260 260 1320 260 {lab=n2b}
N 1320 260 1320 120 {lab=n2b}
N -120 100 1260 100 {lab=n2a}
C {iopin.sym} -120 100 0 1 {name=p1 lab=n2a}
N -120 120 1320 120 {lab=n2b}
C {iopin.sym} -120 120 0 1 {name=p2 lab=n2b}
