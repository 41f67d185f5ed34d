sine of 0.8 periods, too short for a THD of one period
vin in 0 sin(0 1 1meg)
rload in 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 50n 0.8u 0 50n
wrdata short.txt v(in)
.endc
.end
