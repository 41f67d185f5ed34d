supply and input transconductance of feedforward_ota at 1 MHz from two transients, outputs held at vcm
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and references
.param ripple=0 drive=0
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 1meg)
vvcm vcm 0 {vcm}

* differential drive around vcm
vinp inp vcm dc 0 sin(0 {drive / 2} 1meg)
vinn inn vcm dc 0 sin(0 {-drive / 2} 1meg)

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

.control
set wr_singlescale
set wr_vecnames

* 1 settling period, 2 measured
alterparam ripple = 10m
reset
tran 2n 3u 0 2n
let supply = (i(voutp) - i(voutn)) / 2
wrdata supply.txt supply

alterparam ripple = 0
alterparam drive = 10m
reset
tran 2n 3u 0 2n
let input = (i(voutp) - i(voutn)) / 2
wrdata input.txt input
.endc
.end
