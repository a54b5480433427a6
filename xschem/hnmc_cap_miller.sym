v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_miller    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 40 0 {}
L 4 -40 100 40 100 {}
L 4 -40 0 -40 100 {}
L 4 40 0 40 100 {}
B 5 -62.5 17.5 -57.5 22.5 {name=n1 dir=inout}
L 4 -60 20 -40 20 {}
T {n1} -35 15 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=n2a dir=inout}
L 4 -60 40 -40 40 {}
T {n2a} -35 35 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=out dir=inout}
L 4 -60 60 -40 60 {}
T {out} -35 55 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=n2b dir=inout}
L 4 -60 80 -40 80 {}
T {n2b} -35 75 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
