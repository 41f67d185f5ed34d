supply current of the transconductor, inputs and outputs at vcm
xdut inp inn outp outn vcm vdd 0 0 ibias plain_pair

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}

* inputs and outputs at vcm
vinp inp vcm 0
vinn inn vcm 0
voutp outp vcm 0
voutn outn vcm 0

.control
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
.endc
.end
