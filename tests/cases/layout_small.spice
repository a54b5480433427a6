* layout_small.spice    schematic of the small layout case, dummies left out
.subckt layout_test_pair n1 n2 ga gb gc vdd vss
XMA n1 gc vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMB n2 gc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC n1 ga vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 m=1
XMD n2 gb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 m=1
.ends
