supply current of feedforward_ota, inputs and outputs at vcm
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* inputs at vcm, driven in ac only
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

* res_xhigh_po's voltage coefficient lets Newton settle on a false point with the replica far
* off (rc at 2.87 V in a sky130 mismatch sample), so the operating point starts the replica
* nodes near their working levels. Source stepping reached false points on sky130 as well.
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm}

.control
op
* operating point for the rail check
set filetype=ascii
write op.raw
let idd_ua = -1e6 * i(vdd)
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
print idd_ua
print replica_cm_mv

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r
.endc
.end
