gm of the transconductor at 10 kHz, outputs held at vcm
xdut inp inn outp outn vcm vdd 0 0 ibias plain_pair

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}

* 1 V differential around vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

.control
ac lin 1 10k 10k
let gm_uav = 1e6 * real(i(voutp) - i(voutn)) / 2
print gm_uav
.endc
.end
