v {xschem version=3.4.5 file_version=1.2
* hnmc_folding    written by laz-nester schematic from the sizing, do not edit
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
B 5 17.5 97.5 22.5 102.5 {name=n1 dir=inout}
L 4 20 80 20 100 {}
T {n1} 24 76 3 0 0.15 0.15 {}
B 5 17.5 -22.5 22.5 -17.5 {name=vcn dir=inout}
L 4 20 -20 20 0 {}
T {vcn} 24 4 1 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=fa dir=inout}
L 4 40 80 40 100 {}
T {fa} 44 76 3 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=fb dir=inout}
L 4 60 80 60 100 {}
T {fb} 64 76 3 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=nbs dir=inout}
L 4 40 -20 40 0 {}
T {nbs} 44 4 1 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
L 4 60 -20 60 0 {}
T {vdd} 64 4 1 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 80 -20 80 0 {}
T {vss} 84 4 1 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
