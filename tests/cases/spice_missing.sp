* deck that computes a gain but never prints it
v1 top 0 1.2
r1 top mid 10k
r2 mid 0 20k
.control
op
let mid = v(mid)
let gain = v(mid) / v(top)
print mid
.endc
.end
