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
L 4 -40 0 40 0 {}
L 4 -40 180 40 180 {}
L 4 -40 0 -40 180 {}
L 4 40 0 40 180 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ds dir=inout}
L 4 -60 20 -40 20 {}
T {ds} -35 15 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vsp dir=inout}
L 4 -60 40 -40 40 {}
T {vsp} -35 35 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=cs5 dir=inout}
L 4 -60 60 -40 60 {}
T {cs5} -35 55 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vsn dir=inout}
L 4 -60 80 -40 80 {}
T {vsn} -35 75 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=dr dir=inout}
L 4 -60 100 -40 100 {}
T {dr} -35 95 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vref dir=inout}
L 4 -60 120 -40 120 {}
T {vref} -35 115 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=isp dir=inout}
L 4 -60 140 -40 140 {}
T {isp} -35 135 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vss dir=inout}
L 4 -60 160 -40 160 {}
T {vss} -35 155 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
