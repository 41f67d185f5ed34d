sine of 3 periods, written out and then damaged by hand as garbled.txt and truncated.txt
vin in 0 sin(0 1 1meg)
rload in 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 50n 3u 0 50n
wrdata sine.txt v(in)
.endc
.end
