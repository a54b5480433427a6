* mc_offset_garbled.spice    offset bench whose figure is not a number
v1 top 0 1.2
r1 top 0 10k
.control
op
echo vos_mv = abc
.endc
.end
