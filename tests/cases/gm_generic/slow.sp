a deck that runs far longer than its time-out
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 1m
let gm_uav = 1
print gm_uav
.endc
.end
