v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_output    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 80 0 {}
L 4 0 80 80 80 {}
L 4 0 0 0 80 {}
L 4 80 0 80 80 {}
B 5 17.5 97.5 22.5 102.5 {name=gp dir=inout}
L 4 20 80 20 100 {}
T {gp} 24 76 3 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=out dir=inout}
L 4 40 80 40 100 {}
T {out} 44 76 3 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=gn dir=inout}
L 4 60 80 60 100 {}
T {gn} 64 76 3 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
