supply rejection of feedforward_ota at 1 MHz, outputs held at vcm
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and references
vdd vdd 0 dc {vdd} ac 0
vvcm vcm 0 {vcm}

* 1 V differential around vcm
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
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
print replica_cm_mv

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r

* gm
ac lin 1 1meg 1meg
let gm = mag(i(voutp) - i(voutn)) / 2
set gm = "$&gm"

* supply transconductance
alter vinp acmag = 0
alter vinn acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let gdd = mag(i(voutp) - i(voutn)) / 2

* a symmetric schematic leaves gdd at rounding noise near 1e-16 of gm, or at zero,
* so the figure is held at a ceiling of 160 dB, far above any mismatch sample
let ratio = gdd / $gm
if ratio < 1e-8
  echo psrr_db held at its 160 dB ceiling: the supply reaches the differential output only by rounding
  let psrr_db = 160
else
  let psrr_db = -20 * log10(ratio)
end
print psrr_db
.endc
.end
