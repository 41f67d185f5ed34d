a deck that calls a subcircuit nobody defines
v1 a 0 1
x1 a 0 nokit_resistor
.control
op
let gm_uav = 1
print gm_uav
.endc
.end
