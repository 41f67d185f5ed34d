distortion of the output current at 1 MHz, 0.4 Vpp differential around vcm, feedforward_ota beside plain_pair
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota
xplain inp inn plainp plainn vcm vdd 0 0 plain_pair

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* 0.1 V a side around vcm
vinp inp vcm dc 0 ac 0.5 sin(0 0.1 1meg)
vinn inn vcm dc 0 ac 0.5 180 sin(0 -0.1 1meg)

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0
vplainp plainp vcm 0
vplainn plainn vcm 0

* res_xhigh_po's voltage coefficient lets Newton settle on a false point with the replica far
* off (rc at 2.87 V in a sky130 mismatch sample), so the operating point starts the replica
* nodes near their working levels. Source stepping reached false points on sky130 as well.
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm}

.control
set wr_singlescale
set wr_vecnames
op
* operating point for the rail check
set filetype=ascii
write op.raw
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
print replica_cm_mv

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r

* 3 settling periods, 2 measured, step held at 1 ns
tran 1n 5u 0 1n
let ota = i(voutp) - i(voutn)
let plain = i(vplainp) - i(vplainn)
wrdata thd.txt ota plain

* ngspice's own thd of the last period, in the log only
fourier 1meg ota plain
.endc
.end
