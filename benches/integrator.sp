open-loop integrator response of the transconductor into 1 pF a side
xdut inp inn outp outn vcm vdd 0 0 ibias plain_pair

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}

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

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1 1g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata integrator.txt h
.endc
.end
