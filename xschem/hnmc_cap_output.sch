v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_output    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {hnmc_cap_output} -120 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CM1A_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
N 0 210 0 100 {lab=gp}
N 0 270 0 280 {lab=out}
N 0 280 60 280 {lab=out}
N 60 280 60 120 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 140 240 0 0 {name=CM1A_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
N 140 210 140 100 {lab=gp}
N 140 270 140 280 {lab=out}
N 140 280 200 280 {lab=out}
N 200 280 200 120 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 280 240 0 0 {name=CM1B_1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
N 280 210 280 140 {lab=gn}
N 280 270 280 280 {lab=out}
N 280 280 340 280 {lab=out}
N 340 280 340 120 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 420 240 0 0 {name=CM1B_2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
N 420 210 420 140 {lab=gn}
N 420 270 420 280 {lab=out}
N 420 280 480 280 {lab=out}
N 480 280 480 120 {lab=out}
N -120 100 140 100 {lab=gp}
C {iopin.sym} -120 100 0 1 {name=p1 lab=gp}
N -120 120 480 120 {lab=out}
C {iopin.sym} -120 120 0 1 {name=p2 lab=out}
N -120 140 420 140 {lab=gn}
C {iopin.sym} -120 140 0 1 {name=p3 lab=gn}
