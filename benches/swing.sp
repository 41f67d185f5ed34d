output swing of feedforward_ota as an integrator, 0.4 Vpp differential at 1 MHz into 1 pF and a second block a side
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota
xload outp outn loadp loadn vcm vdd 0 0 feedforward_ota

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* load, the second block's outputs held at vcm
coutp outp 0 1p
coutn outn 0 1p
vloadp loadp vcm 0
vloadn loadn vcm 0

* input with dc feedback as in the integrator bench
* the drive is zero at the operating point, where the frozen feedback would keep part of it.
* its phase starts the integrator at its steady state with the output centred, and it
* rises over 1 ns because a step at zero time stalls the first time steps.
.param amplitude=0 phase=0
vid id drive dc 0 ac 1
bdrive drive 0 v = {amplitude} * cos(2 * pi * 1e6 * time + {phase}) * (1 - exp(-time / 1n))
efb fb 0 outp outn 1
rlow fb slow 1g
clow slow 0 1
binp inp 0 v = v(vcm) + (v(id) - v(slow)) / 2
binn inn 0 v = v(vcm) - (v(id) - v(slow)) / 2

* res_xhigh_po's voltage coefficient lets Newton settle on a false point with the replica far
* off (rc at 2.87 V in a sky130 mismatch sample), so the operating point starts the replica
* nodes near their working levels and the free outputs at vcm. Source stepping reached false
* points on sky130 as well.
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm} v(xload.rc)={vcm + 0.13} v(xload.ra)={vcm} v(xload.rb)={vcm} v(outp)={vcm} v(outn)={vcm}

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

* drive for 0.2 V of v_od amplitude from the gain at 1 MHz
ac lin 1 1meg 1meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let amplitude = 0.2 / mag(h)
let phase = -pi / 2 - ph(h)
alterparam amplitude = $&amplitude
alterparam phase = $&phase
reset

* 3 settling periods, 2 measured, step held at 1 ns
tran 1n 5u 0 1n
let vod = v(outp) - v(outn)
wrdata swing.txt vod
let departure = abs((v(outp) + v(outn)) / 2 - v(vcm)) * (time ge 3e-6)
let swing_cm_mv = 1000 * vecmax(departure)
let swing_vpp = vecmax(vod * (time ge 3e-6)) - vecmin(vod * (time ge 3e-6))
print swing_cm_mv
echo differential output of $&swing_vpp Vpp over the measured periods
.endc
.end
