replica common-mode loop of feedforward_ota, a common-mode current into both outputs
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp vcm 0
vinn inn vcm 0

* outputs free, 1 pF a side
coutp outp 0 1p
coutn outn 0 1p

* common-mode current
ioutp 0 outp dc 0 ac 1u
ioutn 0 outn dc 0 ac 1u

* the replica nodes start near their working levels and the free outputs at vcm, as in the
* other benches
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm} v(outp)={vcm} v(outn)={vcm}

* the output loop moves the shared tail, which the replica loop must follow, so the
* replica drains' mean over its value at 10 kHz is the replica loop's closed-loop peaking
.control
set wr_singlescale
set wr_vecnames
op
* operating point for the rail check
set filetype=ascii
write op.raw

ac dec 50 1k 1g
let cm = (v(xdut.ra) + v(xdut.rb)) / 2
wrdata cmloop.txt cm
.endc
.end
