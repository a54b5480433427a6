* resistor divider for the runner tests
v1 top 0 1.2
r1 top mid 10k
r2 mid 0 20k
.control
op
let mid = v(mid)
print mid
.endc
.end
