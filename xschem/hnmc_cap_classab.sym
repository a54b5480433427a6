v {xschem version=3.4.5 file_version=1.2
* hnmc_cap_classab    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 60 0 {}
L 4 0 80 60 80 {}
L 4 0 0 0 80 {}
L 4 60 0 60 80 {}
B 5 17.5 97.5 22.5 102.5 {name=n2a dir=inout}
L 4 20 80 20 100 {}
T {n2a} 24 76 3 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=n2b dir=inout}
L 4 40 80 40 100 {}
T {n2b} 44 76 3 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
