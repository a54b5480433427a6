v {xschem version=3.4.5 file_version=1.2
* hnmc_stage3    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 100 0 {}
L 4 0 80 100 80 {}
L 4 0 0 0 80 {}
L 4 100 0 100 80 {}
B 5 17.5 97.5 22.5 102.5 {name=gn dir=inout}
L 4 20 80 20 100 {}
T {gn} 24 76 3 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=n2b dir=inout}
L 4 40 80 40 100 {}
T {n2b} 44 76 3 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=gp dir=inout}
L 4 60 80 60 100 {}
T {gp} 64 76 3 0 0.15 0.15 {}
B 5 17.5 -22.5 22.5 -17.5 {name=pb dir=inout}
L 4 20 -20 20 0 {}
T {pb} 24 4 1 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=n2a dir=inout}
L 4 80 80 80 100 {}
T {n2a} 84 76 3 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=ibias dir=inout}
L 4 40 -20 40 0 {}
T {ibias} 44 4 1 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
L 4 60 -20 60 0 {}
T {vdd} 64 4 1 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 80 -20 80 0 {}
T {vss} 84 4 1 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
