* first operating point fails, the second converges
i1 0 a 1u
c1 a 0 1p
g1 a 0 a 0 0
.control
op
print v(a)
alter g1 gain=1m
op
let vb = v(a)
print vb
.endc
.end
