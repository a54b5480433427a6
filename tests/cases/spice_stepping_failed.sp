* floating capacitor node, every stepping fails
i1 0 a 1u
c1 a 0 1p
.control
op
print v(a)
.endc
.end
