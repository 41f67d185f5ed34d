sg13g2 divider of an rppd resistor and a diode-connected nmos, whose models are OSDI modules
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
* the test puts the kit folder in place of $PDK_ROOT, which ngspice does not expand
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

vdd vdd 0 3.3
xr vdd gate 0 rppd w=1u l=16u b=0
xm gate gate 0 0 sg13_hv_nmos w=5u l=3.5u

.control
op
set filetype=ascii
write rails_sg13g2.raw
.endc
.end
