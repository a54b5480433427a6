* Two levels of subcircuits for tests/netlist.test: pair inside stage,
* stage twice inside top, one dummy in pair
.subckt pair a b t
XM1 a a t t sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 b a t t sg13_lv_nmos w=2u
+ l=0.5u ng=2 m=1
XMD1 t t t t sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt stage in out vss
xp in out tail pair
XR1 tail vss vss rppd w=1u l=10u m=1 b=0
.ends
.subckt top i o vss
xs1 i mid vss stage
.ends
