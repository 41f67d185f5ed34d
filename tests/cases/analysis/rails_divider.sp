divider with one inner node pushed above vdd and one port pulled below 0
vdd vdd 0 1.8
x1 vdd out divider

* 0.45 mA down 1k, 1k and 2k puts mid at 1.35 V and out at 0.9 V
.subckt divider top out
r1 top mid 1k
r2 mid out 1k
r3 out 0 2k

* 2 mA into 100 Ohm from vdd puts high 0.2 V above vdd
ihigh 0 high 2m
rhigh high top 100
.ends

* 1.5 mA out of 100 Ohm to ground puts low 0.15 V below 0
ilow low 0 1.5m
rlow low 0 100

.control
op
set filetype=ascii
write rails_divider.raw
.endc
.end
