* deck that echoes a garbled figure
v1 top 0 1.2
r1 top 0 10k
.control
op
echo "gain = 1.2.3"
.endc
.end
