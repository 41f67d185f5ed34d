sine of 3 periods; garbled.txt and truncated.txt are its wrdata output with one line garbled and the last line cut
vin in 0 sin(0 1 1meg)
rload in 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 50n 3u 0 50n
wrdata sine.txt v(in)
.endc
.end
