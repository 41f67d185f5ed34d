start-up of feedforward_ota from a dead supply, ramps of 1 us and 100 us
xdut inp inn outp outn vcm vdd 0 0 feedforward_ota

* supply and reference ramped together from zero
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvcm vcm 0 dc {vcm} pwl(0 0 {ramp} {vcm})

* inputs at vcm, driven in ac only, 1 pF on each output
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
coutp outp 0 1p
coutn outn 0 1p

* res_xhigh_po's voltage coefficient lets Newton settle on a false point with the replica far
* off (rc at 2.87 V in a sky130 mismatch sample), so the operating point starts the replica
* nodes near their working levels. Source stepping reached false points on sky130 as well.
* The outputs get none, because without feedback offset drives them apart either way.
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm}

.control
op
* operating point for the rail check
set filetype=ascii
write op.raw
let replica_cm_mv = 1000 * ((v(xdut.ra) + v(xdut.rb)) / 2 - v(vcm))
print replica_cm_mv

* the core current is v(rs) over the bias resistor, so a dead core reads near 0
let rs_op = v(xdut.rs)
set rs_op = "$&rs_op"

ac lin 1 10k 10k
let g2r = real((v(xdut.rb) - v(xdut.ra)) / (v(inp) - v(inn)))
print g2r

foreach ramp 1e-6 1e-4
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 20e-6
  tran 10n $&stop 0 10n uic
  let last = length(time) - 1
  let bias_ratio = v(xdut.rs)[last] / $rs_op
  let vcm_error_mv = 1000 * abs((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last])
  echo ramp of $ramp s
  print bias_ratio vcm_error_mv
end
.endc
.end
