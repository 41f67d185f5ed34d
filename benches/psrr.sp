supply rejection of the transconductor at 1 MHz, outputs held at vcm
xdut inp inn outp outn vcm vdd 0 0 ibias plain_pair

* supply and references
vdd vdd 0 dc {vdd} ac 0
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}

* 1 V differential around vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

.control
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
