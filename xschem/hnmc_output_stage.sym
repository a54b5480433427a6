v {xschem version=3.4.5 file_version=1.2
* hnmc_output_stage    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 120 0 {}
L 4 0 80 120 80 {}
L 4 0 0 0 80 {}
L 4 120 0 120 80 {}
B 5 17.5 97.5 22.5 102.5 {name=out dir=inout}
L 4 20 80 20 100 {}
T {out} 24 76 3 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=gp dir=inout}
L 4 40 80 40 100 {}
T {gp} 44 76 3 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=gn dir=inout}
L 4 60 80 60 100 {}
T {gn} 64 76 3 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=sp dir=inout}
L 4 80 80 80 100 {}
T {sp} 84 76 3 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=sn dir=inout}
L 4 100 80 100 100 {}
T {sn} 104 76 3 0 0.15 0.15 {}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
L 4 20 -20 20 0 {}
T {vdd} 24 4 1 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=vss dir=inout}
L 4 40 -20 40 0 {}
T {vss} 44 4 1 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
