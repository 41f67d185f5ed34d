distortion of the output current at 1 MHz, 0.4 Vpp differential around vcm
xplain inp inn outp outn vcm vdd 0 0 ibias plain_pair

* for feedforward_ota add xota inp inn otap otan vcm vdd 0 0 feedforward_ota, hold otap
* and otan at vcm by votap and votan, and write ota = i(votap) - i(votan) beside plain

* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}

* 0.1 V a side around vcm
vinp inp vcm sin(0 0.1 1meg)
vinn inn vcm sin(0 -0.1 1meg)

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

.control
set wr_singlescale
set wr_vecnames

* 3 settling periods, 2 measured, step held at 1 ns
tran 1n 5u 0 1n
let plain = i(voutp) - i(voutn)
wrdata thd.txt plain

* ngspice's own thd of the last period, in the log only
fourier 1meg plain
.endc
.end
