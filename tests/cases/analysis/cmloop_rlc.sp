second-order low-pass of Q 1.5 at 5.033 MHz for the peak measurement
vin in 0 dc 0 ac 1
rseries in x 21.0819
lseries x out 1u
cload out 0 1n

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
let cm = v(out)/v(in)
wrdata cmloop_rlc.txt cm
.endc
.end
