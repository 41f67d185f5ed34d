replica figures of feedforward_ota at its operating point, inputs and outputs at vcm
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
* device figures of the schematic, four units a side
* the extracted netlist renumbers the devices, so this deck runs on the schematic only
op
* operating point for the rail check
set filetype=ascii
write op.raw
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
let r_kohm = 1e-3 * (v(xdut.rc) - v(xdut.ra)) / (4 * @n.xdut.xm2a1.nsg13_hv_nmos[ids])
let g2r_op = 4e3 * @n.xdut.xm2a1.nsg13_hv_nmos[gm] * r_kohm
let g3r = 4e3 * @n.xdut.xm3a1.nsg13_hv_nmos[gm] * r_kohm
print replica_cm_mv
print r_kohm
print g2r_op
print g3r

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r
.endc
.end
