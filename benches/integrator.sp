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

* res_xhigh_po's voltage coefficient lets the first Newton steps settle with the replica
* common node hundreds of volts off, so the operating point starts it near its working level
.nodeset v(xdut.rc)={vcm + 0.13}

.control
set wr_singlescale
set wr_vecnames
op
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
