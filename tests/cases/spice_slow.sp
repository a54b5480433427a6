* long transient for the poll-count limit
v1 a 0 sin(0 1 1e9)
r1 a b 1k
c1 b 0 1p
.control
tran 1e-13 1e-5
let last = v(b)[length(v(b)) - 1]
print last
.endc
.end
