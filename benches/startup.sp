start-up of the transconductor from a dead supply, ramps of 1 us and 100 us
xdut inp inn outp outn vcm vdd 0 0 ibias plain_pair

* supply and references ramped together from zero
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvcm vcm 0 dc {vcm} pwl(0 0 {ramp} {vcm})
iref vdd ibias dc {ibias} pwl(0 0 {ramp} {ibias})

* inputs at vcm, 1 pF on each output
vinp inp vcm 0
vinn inn vcm 0
coutp outp 0 1p
coutn outn 0 1p

.control
* plain_pair takes its bias from outside, so the whole supply current stands for
* the bias current, as in the supply bench. it falls to the 5 uA of iref alone when
* the cell's own branches are dead.
op
let idd_op = -i(vdd)
set idd_op = "$&idd_op"

foreach ramp 1e-6 1e-4
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 20e-6
  tran 10n $&stop 0 10n uic
  let last = length(time) - 1
  let bias_ratio = -i(vdd)[last] / $idd_op
  let vcm_error_mv = 1000 * abs((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last])
  echo ramp of $ramp s
  print bias_ratio vcm_error_mv
end
.endc
.end
