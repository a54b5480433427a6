v {xschem version=3.4.5 file_version=1.2
* hnmc_classab_mirror    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 140 0 {}
L 4 0 80 140 80 {}
L 4 0 0 0 80 {}
L 4 140 0 140 80 {}
B 5 17.5 -22.5 22.5 -17.5 {name=ds dir=inout}
L 4 20 -20 20 0 {}
T {ds} 24 4 1 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=dr dir=inout}
L 4 40 -20 40 0 {}
T {dr} 44 4 1 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=n2a dir=inout}
L 4 60 -20 60 0 {}
T {n2a} 64 4 1 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=n2b dir=inout}
L 4 80 -20 80 0 {}
T {n2b} 84 4 1 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=gn dir=inout}
L 4 100 -20 100 0 {}
T {gn} 104 4 1 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gp dir=inout}
L 4 120 -20 120 0 {}
T {gp} 124 4 1 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vdd dir=inout}
L 4 20 80 20 100 {}
T {vdd} 24 76 3 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
