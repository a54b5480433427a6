* deck with a misspelt device model
vd d 0 0.6
vg g 0 0.4
xm1 d g 0 0 sg13_lv_nmoz w=1u l=0.13u ng=1 m=1
.control
op
let id = -i(vd)
print id
.endc
.end
