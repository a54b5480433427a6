v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_miller    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_cap_miller} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CM2A w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 0 230 0 100 {lab=n1}
N 0 290 0 300 {lab=n2a}
N 0 300 60 300 {lab=n2a}
N 60 300 60 120 {lab=n2a}
C {sg13g2_pr/cap_cmim.sym} 140 260 0 0 {name=CM3_1 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 140 230 140 100 {lab=n1}
N 140 290 140 300 {lab=out}
N 140 300 200 300 {lab=out}
N 200 300 200 140 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 280 260 0 0 {name=CM3_2 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 280 230 280 100 {lab=n1}
N 280 290 280 300 {lab=out}
N 280 300 340 300 {lab=out}
N 340 300 340 140 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CM3_3 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 420 230 420 100 {lab=n1}
N 420 290 420 300 {lab=out}
N 420 300 480 300 {lab=out}
N 480 300 480 140 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=CM3_4 w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 560 230 560 100 {lab=n1}
N 560 290 560 300 {lab=out}
N 560 300 620 300 {lab=out}
N 620 300 620 140 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 700 260 0 0 {name=CM2B w=17.5u l=17.5u m=1 model=cap_cmim spiceprefix=X}
N 700 230 700 100 {lab=n1}
N 700 290 700 300 {lab=n2b}
N 700 300 760 300 {lab=n2b}
N 760 300 760 160 {lab=n2b}
N -120 100 700 100 {lab=n1}
C {iopin.sym} -120 100 0 1 {name=p1 lab=n1}
N -120 120 60 120 {lab=n2a}
C {iopin.sym} -120 120 0 1 {name=p2 lab=n2a}
N -120 140 620 140 {lab=out}
C {iopin.sym} -120 140 0 1 {name=p3 lab=out}
N -120 160 760 160 {lab=n2b}
C {iopin.sym} -120 160 0 1 {name=p4 lab=n2b}
