v {xschem version=3.4.5 file_version=1.2
* hnmc_selector    written by laz-nester schematic from the sizing, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 160 0 {}
L 4 0 80 160 80 {}
L 4 0 0 0 80 {}
L 4 160 0 160 80 {}
B 5 17.5 -22.5 22.5 -17.5 {name=ds dir=inout}
L 4 20 -20 20 0 {}
T {ds} 24 4 1 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=vsp dir=inout}
L 4 40 -20 40 0 {}
T {vsp} 44 4 1 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=cs5 dir=inout}
L 4 60 -20 60 0 {}
T {cs5} 64 4 1 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vsn dir=inout}
L 4 80 -20 80 0 {}
T {vsn} 84 4 1 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=dr dir=inout}
L 4 100 -20 100 0 {}
T {dr} 104 4 1 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vref dir=inout}
L 4 120 -20 120 0 {}
T {vref} 124 4 1 0 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=isp dir=inout}
L 4 140 -20 140 0 {}
T {isp} 144 4 1 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 24 76 3 0 0.15 0.15 {}
T {@symname} 4 104 0 0 0.2 0.2 {}
T {@name} 4 -40 0 0 0.2 0.2 {}
