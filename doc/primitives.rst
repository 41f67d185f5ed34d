Primitives
==========

Every primitive is drawn around devices that the kit's own generator makes: Magic's
device generators on sky130 and the SG13_dev PCells in KLayout on sg13g2. Each has
test cells that signoff judges on their own against schematics drawn in xschem. The
sizes of every test cell are read from its schematic's netlist, so a size changed in
the schematic moves the layout with it.

Test cells
----------

=================== ===================================================================
cell                content
=================== ===================================================================
diff_pair           NMOS pair, 4 units a side, ABBA over BAAB, a dummy at each row end
                    and a dummy row above and below, source strap on the axis, p-tap ring
current_mirror_n    NMOS 1:2 mirror, 2 reference and 4 output units interdigitated in
                    one row, a dummy at each end, p-tap ring
current_mirror_p    the same mirror in PMOS, in an n-well with an n-tap ring
guard_ring          a diff_pair of 2 units a side inside an inner p-tap ring (vss), an
                    n-well ring with n-tap over the isolation edge (iso) and an outer
                    p-tap ring on the substrate (vsub)
resistor_string     4 resistor units in series with a tap at every joint (t0 to t4),
                    a dummy at each end, p-tap ring
resistor_array      3 independent resistors of 2 parallel units each, ABCCBA with a
                    dummy at each end, every terminal brought out, p-tap ring
mim_pair            2 capacitors of 2 MiM units each, AB over BA
mim_pair_series     2 capacitors of 2 MiM units in series each, AB over BA, the two
                    bottom plates of a side meeting in a middle node brought out as am
                    and bm
=================== ===================================================================

In the MiM pair each unit's top plate and bottom plate are reached by a stub into the
gap above or below its row, and side A takes the gaps that side B leaves, so both
sides see the same wiring. The series mode is for values below one unit. Its outer
terminals are top plates, and the middle node, which carries the bottom plates'
parasitic capacitance, is meant to be held by a resistor unit.

The resistor units are res_xhigh_po_0p69 on sky130, the fixed-width model that
Magic's generator emits for every width it draws, and rppd (resistor_string) and
rhigh (resistor_array) on sg13g2. rppd is the resistor the OTA is to use on sg13g2
(see the resistor corner study below).

sky130
------

The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/sky130.toml``
on 2026-12-24, in which every cell below passed DRC (the kit's KLayout deck and
Magic's full rules) and LVS. The unit values are from ``studies/unit_values/run``
on the same day, with the kit's typical models at 27 degC.

=================== ========== ======================== ===============
cell                area (um2) unit                     unit value (tt)
=================== ========== ======================== ===============
diff_pair           516.51     nfet_01v8 2.6/2 um
current_mirror_n    116.21     nfet_01v8 2/1 um
current_mirror_p    128.09     pfet_01v8 2/1 um
guard_ring          661.51     nfet_01v8 2.6/2 um
resistor_string     257.07     res_xhigh_po_0p69, l 4.1 12.931 kOhm
resistor_array      337.95     res_xhigh_po_0p69, l 4.1 12.931 kOhm
mim_pair            390.46     cap_mim_m3_1, 4 x 4 um   34.45 fF
mim_pair_series     390.46     cap_mim_m3_1, 4 x 4 um   34.45 fF
=================== ========== ======================== ===============

The MiM unit agrees with a calculation from the model's own coefficients,
2 fF/um2 over 16 um2 and 0.19 fF/um over the 16 um perimeter, 35.04 fF, within 2 %.

sg13g2
------

The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/sg13g2.toml``
on 2026-12-24, in which every cell below passed DRC (the kit's KLayout deck) and
LVS. The unit values are from ``studies/unit_values/run`` on the same day, with the
kit's typical models (res_typ, cap_typ) at 27 degC.

=================== ========== ======================== ===============
cell                area (um2) unit                     unit value (tt)
=================== ========== ======================== ===============
diff_pair           614.91     sg13_hv_nmos 2.6/2 um
current_mirror_n    146.27     sg13_hv_nmos 2/1 um
current_mirror_p    192.46     sg13_hv_pmos 2/1 um
guard_ring          761.75     sg13_hv_nmos 2.6/2 um
resistor_string     316.31     rppd, w 1 l 10 um        2.639 kOhm
resistor_array      301.40     rhigh, w 1 l 5 um        7.551 kOhm
mim_pair            458.94     cap_cmim, 4 x 4 um       24.64 fF
mim_pair_series     458.94     cap_cmim, 4 x 4 um       24.64 fF
=================== ========== ======================== ===============

The rppd unit agrees with 260 Ohm/sq over 10 squares (2.600 kOhm) within 2 %, the
rest being its contact heads, and the MiM unit with 1.5 fF/um2 over 16 um2 and
0.04 fF/um over the 16 um perimeter (24.64 fF).

Resistor corner study
---------------------

gm of the OTA follows 1/R, so the spread of one resistor unit over the locked corners
bounds gm. The study in ``studies/resistor_corners`` simulates one unit of about
12.9 kOhm at every corner with the model sections that signoff loads, and its report
there gives the full tables, the model files read and the Magic extraction of each
res_xhigh_po width. The figures below were made by ``studies/resistor_corners/run``
on 2026-12-24.

=============== =========== ================== ============== ============ =============
corner          temp (degC) sheet (Ohm/sq)     sky130 R/R_tt  rppd R/R_tt  rhigh R/R_tt
=============== =========== ================== ============== ============ =============
tt              27          2000 / 260 / 1360  1.000          1.000        1.000
slow_hot        85          2300 / 286 / 1700  1.148          1.111        1.089
fast_cold       -40         1700 / 234 / 1020  0.850          0.892        0.876
slow_cold       -40         2300 / 286 / 1700  1.149          1.089        1.451
fast_hot        85          1700 / 234 / 1020  0.849          0.910        0.658
=============== =========== ================== ============== ============ =============

The sheet column gives res_xhigh_po, rppd and rhigh in that order. On sky130 the
generic and the fixed-width model give the same value at every corner in the library
that signoff loads, because each fixed-width name calls the generic model at its own
width. R at slow_cold over R at fast_hot is 1.353 on sky130, 1.197 for rppd and 2.205
for rhigh. The largest over the smallest corner is 1.246 for rppd, whose positive
temperature coefficient moves its extremes to slow_hot and fast_cold.

The sky130 spread holds no temperature part. ngspice applies no tc1 or tc2 to a
resistor whose value is an expression, and the body resistor of res_xhigh_po in that
library is one, so slow_hot and slow_cold differ by 0.07 %. The kit's other ngspice
library puts the coefficient on the instance line and gives 1.624 for the generic
model. This stands in ``signoff/pending`` as a row whose reason starts with ``tool:``.
