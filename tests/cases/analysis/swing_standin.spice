* linear stand-in of feedforward_ota with a common-mode current that follows v_od squared.
* the sign of cm_gain chooses the side of vcm that the common mode reaches further.
.subckt feedforward_ota inp inn outp outn vcm vdd vss vsub
bp vss outp i = 40u * (v(inp) - v(inn)) + {cm_gain} * ((v(outp) - v(outn))^2 - 0.0199)
bn vss outn i = -40u * (v(inp) - v(inn)) + {cm_gain} * ((v(outp) - v(outn))^2 - 0.0199)
rp outp vcm 1meg
rn outn vcm 1meg
rra ra vcm 1k
rrb rb vcm 1k
rrc rc vcm 1k
.ends
