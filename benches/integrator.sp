open-loop integrator response of feedforward_ota into 1 pF a side
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* load
coutp outp 0 1p
coutn outn 0 1p

* input with dc feedback
* v_od returns to the input through a low-pass near 0.16 nHz, so offset cannot rail
* the outputs while the loop stays open from 1 Hz up. h divides by the applied input.
vid id 0 dc 0 ac 1
efb fb 0 outp outn 1
rlow fb slow 1g
clow slow 0 1
binp inp 0 v = v(vcm) + (v(id) - v(slow)) / 2
binn inn 0 v = v(vcm) - (v(id) - v(slow)) / 2

* res_xhigh_po's voltage coefficient lets Newton settle on a false point with the replica far
* off (rc at 2.87 V in a sky130 mismatch sample), so the operating point starts the replica
* nodes near their working levels and the free outputs at vcm. Source stepping reached false
* points on sky130 as well.
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm} v(outp)={vcm} v(outn)={vcm}

.control
set wr_singlescale
set wr_vecnames
op
* operating point for the rail check, without fb and slow, which carry v_od of either sign
unlet fb slow
set filetype=ascii
write op.raw
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
print replica_cm_mv

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r

ac dec 100 1 1g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata integrator.txt h
.endc
.end
