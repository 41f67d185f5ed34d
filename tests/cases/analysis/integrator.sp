integrator of 40 dB with its dominant pole at 159 kHz and one extra pole at 500 MHz
vin in 0 dc 0 ac 1
gm 0 x in 0 100u
ro x 0 1meg
cl x 0 1p
ebuffer y 0 x 0 1
rpole y out 1k
cpole out 0 318.3098862f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1k 1g
let h = v(out)/v(in)
wrdata integrator_ac.txt h
.endc
.end
