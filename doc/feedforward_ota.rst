feedforward_ota
===============

feedforward_ota is the two-output transconductor of "Phase compensation scheme for
feedforward linearized CMOS operational transconductance amplifier" (Section 4),
drawn for Gm-C filters. A main pair drives both outputs. A replica pair on the same
inputs and the same tail is loaded by a resistor R a side, so its drains carry a
scaled copy of the main pair's output current, distortion included. Two error pairs
compare each input with the replica drain that moves with it and add their
correcting current to the main pair's drains. With g3 the transconductance of an
error device, the output is f(v)(1 - g3 R) + g3 v, so the third-order term of the
main pair cancels where g3 R = 1 and gm follows 1/(2R).

The schematics exist on both kits (``xschem/KIT/feedforward_ota.sch``). They hold no
ideal element and have no bias input. Both blocks are laid out from the primitives
and signed after extraction. Each table names its run and says whether it is of the schematic or of the extracted
netlist. The sky130 block is described first, and the sg13g2 block, which keeps the
topology, follows in its own section.

Ports
-----

=========== ========= ======================================================
port        direction description
=========== ========= ======================================================
inp, inn    in        differential input, common mode at vcm
outp, outn  out       differential output current, common mode held at vcm
vcm         in        common-mode reference, 1.12 V on sky130, 1.5 V on sg13g2
vdd         supply    1.8 V (sky130) or 3.3 V (sg13g2)
vss         supply    ground of the isolated p-well
vsub        supply    substrate tie of the outer guard ring
=========== ========= ======================================================

Circuit
-------

The main pair (M1) drains into da and db, which are the sources of the NMOS output
cascodes. The replica pair (M2) shares the main pair's tail and drains into ra and
rb, each through three res_xhigh_po units from the replica common node rc. The
error pair on inp (M3) takes inp and rb as its gates, the one on inn (M4) takes inn
and ra, because rb moves with inp. Both drain into da and db.

The bias is a constant-gm (beta multiplier) core with start-up. Its diode (MK1) is
two units and its source-degenerated side (MK2) nine units of a 1.7/3.5 um device,
over five resistor units of the same size as R. g R is therefore set by the resistor
ratio 3/5, the unit ratio 9/2 and the width of the core device over the pair
device's 1.5 um. The core device is wider than the pair device to lower the current
of every mirrored branch. The supply current follows the core current, which rises
as 1/(mu Cox (W/L) R^2) and is highest with ss transistors and low R at 85 degC, and
the 250 uA limit must hold there with res_xhigh_po's temperature coefficient counted
(gm and supply with the generic resistor model, below). A weak PMOS (MU1) charges a
node that turns on MU3, which pulls the PMOS gate of the core low until the core's
diode turns MU2 on and MU3 off. MU1 is 16 um long because its current flows at all
times.

Each output is fed by a PMOS source that carries twice the main device's current.
The error pairs' remaining current comes from one PMOS source unit on each of da and
db, so the cascodes carry only part of the total and the output sources stay small
enough for 40 dB of DC gain at 1.62 V.

The output common-mode loop senses each output against vcm with its own pair and
acts on half of the main and replica tail (MC2). The replica common-mode loop
senses ra and rb against vcm, folds that current into an NMOS diode, and mirrors it
into the diode of the PMOS source on rc (MR2). An NMOS sense pair cannot pull the
PMOS gate low enough at 1.62 V, which is why the current is folded. A MiM capacitor
of 12 by 12 um from rc to that PMOS gate splits the loop's poles around the PMOS
source. rc is common to both replica drains, so the capacitor carries no
differential signal.

The cascode gate comes from vcm through a follower (MX2) and a weak diode (MX3), as
in plain_pair.

C*c is a MiM unit of 8 by 8 um from each of da and db to vss (C2A, C2B). The replica
node's pole gives a lead and the cascode node's pole a lag. The sg13g2 block has no
C*c and takes its lag from resistor strings before the error pairs' input gates (see
sg13g2). The wiring of the layout adds more capacitance to ra and rb than to da and
db, and the extracted block without C*c reaches 1 degree at 5.0 MHz. C*c was chosen
from that lead with the sweeps of ``studies/cstar_sweep`` on both extractions (see
After extraction). The schematic lacks the wiring's lead, so its 1 degree figures
below, which include C*c, are a lag that the layout does not have.

Device groups
-------------

Every group uses whole units of one size. The instance names begin with the group's
prefix, and the title of each group in the schematic names the primitive that will
draw it.

=========================== =============== ======================== ==========================
group                       primitive       unit (W/L in um)         units
=========================== =============== ======================== ==========================
main pair (M1)              diff_pair       nfet 1.5/3.5             4 a side
replica pair (M2)           diff_pair       nfet 1.5/3.5             4 a side
error pairs (M3, M4)        diff_pair       nfet 1.2/1.75            4 a side, each pair
bias core (MK)              current_mirror  nfet 1.7/3.5             2 and 9
bias resistor (RK)          resistor_string res_xhigh_po_0p69 1.335  5 in series
replica R (RA, RB)          resistor_string res_xhigh_po_0p69 1.335  3 in series a side
start-up (MU)               current_mirror  pfet 0.42/16, nfet 2/1   1 each
pmos bias mirror (MP)       current_mirror  pfet 32/4                11
output sources (MO)         current_mirror  pfet 63.5/4              2 a side
nmos bias mirror (MN)       current_mirror  nfet 8/2                 19
output cmfb mirror (MC)     current_mirror  nfet 8/2                 1 and 4
output cascodes (MX1)       current_mirror  nfet 20/0.5              1 a side
cascode bias (MX2, MX3)     current_mirror  nfet 2.6/2, 0.6/4        1 each
output cmfb (MS1, MS2)      diff_pair       nfet 2/2                 1 a side, each pair
replica cmfb (MS3, MS4)     diff_pair       nfet 2/1                 1 a side, each pair
replica cmfb fold (MF)      current_mirror  nfet 8/2                 1 and 1
replica source (MR)         current_mirror  pfet 4/1                 1 and 4
replica loop capacitor (C1) mim_pair        cap_mim_m3_1 12/12       1
C*c (C2A, C2B)              mim_pair        cap_mim_m3_1 8/8         1 a side
=========================== =============== ======================== ==========================

The error devices are 1.2/1.75 um, 1.6 times the replica's W/L at 0.4 of its gate
area, and each error pair has three tail units (MN5A, MN5B). g3 R, which THD
follows, then sits near its null with three quarters of the tail current that four
units would take. Their gates on ra and rb are part of the replica node's
capacitance, whose lead sets much of the integrator's excess phase, and C*c is
chosen on the layout with them.

The output source unit is 63.5 um wide rather than twice the bias unit, so that the
PMOS and NMOS currents on the outputs balance at tt. The common-mode loop then
corrects only what the corners move.

Operating point
---------------

The figures are from ``signoff sim signoff/sky130.toml gm supply psrr integrator thd
startup swing replica --schematic --corner tt,slow_hot,fast_cold,slow_cold,fast_hot
--samples 0 -j 2 --out build/sim_all`` of 2026-12-25, on the working tree over commit
737bf25 with the schematic of commit c5a881b. g2 R is measured from the replica
drains' AC response, so it survives extraction. g3 R and g2 R (op) use @m[gm] of one
error and one replica unit and R from the operating point (replica bench, schematic
only).

========== ====== ====== ========== ====== ====== ===========
corner     idd    R      g2 R (ac)  g2 R   g3 R   replica cm
           (uA)   (kOhm)            (op)          (mV)
========== ====== ====== ========== ====== ====== ===========
tt         123.2  12.62  1.031      1.038  1.002  4.2
slow_hot   119.5  14.45  1.024      1.031  1.014  0.8
fast_cold  124.9  10.73  1.057      1.065  0.997  6.2
slow_cold  78.8   14.48  1.069      1.076  0.991  -1.3
fast_hot   188.4  10.70  0.973      0.980  1.028  -0.4
========== ====== ====== ========== ====== ====== ===========

Over the locked corners g3 R stays within -1.0 and +2.7 % of its tt value and g2 R
within -5.6 and +3.7 %. The beta multiplier moves between moderate and strong
inversion as mobility and R change, which is what remains of the spread.
``studies/thd_null`` sweeps the replica R at tt and finds the THD null between g3 R
of 0.983 and 1.020. The schematic sits at 1.002, the least THD of that sweep.

The replica cm column is the distance of the replica drains' mean from vcm, with
the outputs held at vcm.

Figures at the corners
----------------------

Same run as above. The sky130 figures at -40 and 85 degC are of res_xhigh_po without
its temperature coefficient, which the library that signoff loads does not apply; gm
and the supply current are also given with it below.

========== ======= ======= ======== ======= ======== ====== ======= ========== ======= ======== ========
corner     thd     plain   margin   gm      psrr     gain   f1deg   bias       vcm     swing    swing cm
           (%)     (%)     (dB)     (uA/V)  (dB)     (dB)   (MHz)   ratio      error   thd (%)  (mV)
                                                                               (mV)
========== ======= ======= ======== ======= ======== ====== ======= ========== ======= ======== ========
tt         0.0618  3.489   35.0     38.89   160      52.0   12.6    1.000      4.5     0.031    5.0
slow_hot   0.0593  2.742   33.3     33.99   160      47.6   8.8     1.000      5.7     0.026    6.4
fast_cold  0.0832  5.233   36.0     45.32   160      54.9   19.4    1.000      2.5     0.022    2.9
slow_cold  0.2988  8.054   28.6     33.55   160      51.6   7.2     1.000      1.0     0.044    3.2
fast_hot   0.0452  1.497   30.4     45.91   160      45.7   19.2    1.000      8.1     0.028    8.7
========== ======= ======= ======== ======= ======== ====== ======= ========== ======= ======== ========

plain is thd_plain_pct, the THD of plain_pair in the same bench run. bias ratio
and vcm error are the same for the 1 us and the 100 us ramp. The schematic is
exactly symmetric, so psrr_db sits at the bench's 160 dB ceiling. f1deg is of the
schematic with C*c and without the layout's wiring, so it reads the lag that C*c
adds (Circuit); the design figure is the one after extraction.

Under mismatch
--------------

``signoff sim signoff/sky130.toml gm psrr thd --schematic --corner tt --samples 20
-j 2 --out build/sim_mm`` of 2026-12-25, on the same tree as above, drew 20 samples
at tt with signoff's fixed seeds.

================ ================= ======== ==========
figure           range             limit    worst at
================ ================= ======== ==========
thd_pct          0.061 to 0.263 %  1 %      sample 14
margin_db        21.8 to 34.9 dB   10 dB
gm_uav           37.49 to 40.50    30 to 50 sample 12
psrr_db          50.8 to 80.4 dB   40 dB    sample 2
replica cm       -12.8 to 20.1 mV
================ ================= ======== ==========

The worst sample reaches four times the THD of the tt corner, which has no
mismatch, and still keeps 21.8 dB of margin.

gm and supply with the generic resistor model
---------------------------------------------

The library that signoff loads gives res_xhigh_po no temperature coefficient, so R
spreads 1.353 over the corners there, against 1.62 in the kit's libs.tech/ngspice
library. The own check ``dacprims.checks.gm_generic`` (``make gm-generic`` on the
schematic and ``make gm-generic-extracted`` after extraction, both run by CI) runs the
gm bench on libs.tech/ngspice with every res_xhigh_po mapped to the generic model at
its drawn size, and reads gm and the supply current at the five corners and at five
crossings: ss transistors with low R at 85 degC and ff transistors with high R at
-40 degC, each at both ends of the supply, and ss transistors with high R at -40 degC
at 1.98 V. The supply current is the current from vdd with the inputs and outputs at
vcm, as in the supply bench. The table gives its runs of 2026-12-25 on the working
tree over commit 737bf25 with the schematic of commit c5a881b.

==================== ======= ==== ====== ========= ========= ========= =========
case                 process vdd  temp   gm        gm        idd       idd
                             (V)  (degC) schematic extracted schematic extracted
                                         (uA/V)    (uA/V)    (uA)      (uA)
==================== ======= ==== ====== ========= ========= ========= =========
tt                   tt      1.80 27     38.89     38.74     120.4     119.7
slow_hot             ss      1.62 85     36.67     36.53     136.7     135.8
fast_cold            ff      1.98 -40    40.82     40.66     102.4     101.9
slow_cold            ss      1.62 -40    30.34     30.23     66.8      66.4
fast_hot             ff      1.62 85     49.61     49.43     206.0     204.6
ss, low R            ss      1.62 85     49.49     49.31     234.0     232.3
ss, low R            ss      1.98 85     50.14     49.96     240.4     238.7
ff, high R           ff      1.98 -40    29.81     29.70     67.5      67.1
ff, high R           ff      1.62 -40    29.91     29.80     64.4      64.1
ss, high R           ss      1.98 -40    30.31     30.19     69.6      69.3
==================== ======= ==== ====== ========= ========= ========= =========

At the five corners gm keeps 0.23 uA/V to its lower limit at slow_cold and the supply
current 45.4 uA to its limit at fast_hot, after extraction. At the crossings the
supply current stays under 250 uA, while gm leaves the band, 0.30 uA/V low with ff
transistors and high R at -40 degC, and on the schematic 0.14 uA/V high with ss
transistors and low R at 85 degC. R spreads 1.618 between those two cases, and gm 2R
moves from 0.957 to 0.995 as the beta multiplier's g R rises toward weak inversion
at low current, so no centring of gm meets both ends. The miss is listed in
``signoff/pending``. One unit of the bias resistor reads 1.270 and 0.785 of its tt
value at slow_cold and fast_hot in the same runs.

Second methods
--------------

``tests/test_analysis_benches.py`` and ``tests/test_analysis_peak.py`` check the
figures that signoff does not simulate again against a second method, the first at
tt.

- gm against 1/(2R), with R from a copy of the three replica units at their
  simulated voltages. The test accepts gm 2R of 0.97 to 1.03. With gm and R of the
  replica bench in the schematic run above, gm 2R is 0.981 at tt.
- psrr against two transients with 10 mV steps on the supply and the input, with
  one output source narrowed so that the supply reaches the output. The two agree
  within 0.01 dB.
- bias_ratio against the core current read from the operating point, with the
  start-up device present and removed.
- swing_cm_mv against a linear stand-in cell whose common mode crosses vcm.
- cmloop_peak_db against the closed form of a second-order low-pass. An ngspice run
  of a series RLC of Q 1.5 (``tests/cases/analysis/cmloop_rlc.sp``) must read its
  peak within 0.02 dB and its frequency within 5 % (``tests/test_analysis_peak.py``).

Faults
------

The four faults of the specification, the project's fault of the replica loop and, on
sg13g2, the fault of the error gate strings run in CI with ``signoff run signoff/KIT.toml`` on each kit. Each patch is applied to a
copy of the project, the layouts are built again from the patched source (``make
layouts``), and the row that catches it runs on the extracted netlist. The figures
below are of the sky130 signoff run of 2026-12-25 on the working tree over commit
737bf25 with the schematic of commit c5a881b (After extraction on sky130); the sg13g2
figures are in the section After extraction on sg13g2.

==================== ================================================ ======================== ======================================
fault                patch                                            caught by                figure seen
==================== ================================================ ======================== ======================================
error pair mis-sized tests/faults/sky130_error_pair_missized.patch    thd_margin_floor_db      7.6 to 13.8 dB at the corners
R doubled            tests/faults/sky130_r_doubled.patch              spec:gm_uav              -4.1 to 0.3 uA/V at the corners
guard ring deleted   tests/faults/sky130_guard_ring_deleted.patch     lvs                      the port vsub has no label
start-up removed     tests/faults/sky130_startup_removed.patch        spec:startup_ratio       3.8e-4 to 9.7e-4
loop cap deleted     tests/faults/sky130_loop_capacitor_deleted.patch spec:cmloop_peak_db      5.7 to 14.7 dB at the corners
==================== ================================================ ======================== ======================================

thd_margin_floor_db is a project row of signoff/sky130.toml. Its bound, 17.926 dB, is
the clean extracted design's worst-corner THD margin (20.926 dB at fast_hot) less
3 dB, taken from the first signoff run that held all four faults, on the layout with
C*c of 10 um, and it is not lowered afterwards. The layout now reads 25.32 dB at
slow_cold, its worst corner. The mis-sized pair is M3, widened from 1.2 to 4.8 um on
both sides, which moves g3 R of that pair to about four times its null. The guard ring fault deletes the call that draws the ring. LVS then
fails first on the missing vsub port, since only the outer ring carries that label;
with the deep n-well gone the block's p-well also becomes the substrate.
The loop capacitor fault deletes C1, so the replica common-mode loop keeps only the
capacitance of its devices and wiring. It is caught at every corner, with the least
room at fast_hot, where the clean design peaks least.

Window and crossings
--------------------

``studies/vcm_window`` sweeps vcm with the error pairs' 0.1 V of common-mode swing and
0.1 V of output swing (runs of 2026-12-25 on the schematic of commit c5a881b). MP5, the
PMOS that feeds the cascode-gate diode, lacks 29.1 mV at slow_hot and 58.5 mV at
fast_hot at 1.12 V, because the cascode gate sits near 1.52 V there. With MP5 left
out the window of all five corners is 0.96 to 1.14 V, and 1.04 to 1.08 V keeps 50 mV
at every corner. At 1.12 V every other transistor keeps at least 21.9 mV, the replica
sense device MS3A at fast_hot being the least, and the error tails keep 137.6 mV.
The study recommends 1.06 V, the middle of the 50 mV window, which raises the least
margin at fast_hot to 69.8 mV. The benches still run at 1.12 V, and the move is
listed in ``signoff/pending``. A trial schematic with MX3 widened from 0.6 to 1 um
lowered the cascode gate and kept MP5 saturated at every corner, but the benches of
``signoff sim`` at the five corners (2026-12-24, on an earlier design) then read
thd_pct of 0.26 to 0.81 %, because the main pair lost its margin. The trial was not
kept, so MP5 runs in triode at those corners, where it only sets the cascode gate's
voltage.

``studies/crossings`` runs the operating point and THD at the skewed processes and
at two crossings of passives against transistors. After extraction THD stays at or
below 0.509 % with at least 24.6 dB of margin, g3 R stays within 2.8 % of its tt
value, and the supply current reaches 200.6 uA with ss transistors and low R at
85 degC and 1.98 V. MP5 leaves saturation at 85 degC and 1.62 V as at the hot
corners. Both studies give their tables and runs in their own README, and every
finding is listed in ``signoff/pending``. The supply current and gm at the crossings
with res_xhigh_po's temperature coefficient counted are those of the own check above.

Layout on sky130
----------------

``dacprims.blocks`` draws feedforward_ota and plain_pair from the primitives, with
``make layouts`` (``python -m dacprims.build --kit sky130``). The block function
lists its parts by instance prefix and takes every net, size and count from the
schematic's netlist, so a patched schematic gives a patched layout. Each schematic
instance belongs to exactly one part, and the build stops on an instance that no part
draws or that two parts claim.

============== ================================================ ======================
part           instances                                        primitive
============== ================================================ ======================
main, replica  M1A/M1B, M2A/M2B                                 diff_pair
error_a, _b    M3A/M3B, M4A/M4B                                 diff_pair
core           MK1, MK2                                         current_mirror bank
nsources       MN1 to MN6B                                      current_mirror bank
cmfb_tail      MC1, MC2                                         current_mirror bank
fold           MF1, MF2                                         current_mirror bank
psources       MP1 to MP7B                                      current_mirror bank
outputs        MO1A, MO1B                                       current_mirror bank
replica_top    MR1, MR2                                         current_mirror bank
cascode        MX1A, MX1B                                       current_mirror row
sense_out      MS1A, MS1B, MS2B, MS2A                           current_mirror row
sense_replica  MS3A, MS3B, MS4B, MS4A                           current_mirror row
others         MX2, MX3, MU1, MU2/MU3                           current_mirror row
rbias          RK1 to RK5                                       resistor_string
replica_r      RA1, RB1, RB2, RA2, RA3, RB3                     resistor_string
cap            C1                                               MiM unit
cstar_a, _b    C2A, C2B                                         MiM unit
============== ================================================ ======================

A bank puts the units of one gate in one row with a dummy at each end, each group
split evenly about the centre. A row keeps the schematic's order. The PMOS rows of
32 and 62.5 um units have n-tap columns between every second unit, because the
middle of such a diffusion lies further than 15 um from the ring above and below it
(latch-up rule LU.3). Narrow units bring their source and drain tracks out below the
diffusion, where the unit is too short to hold one track a net over it.

The parts stand in three tiers, the NMOS bias and mirrors at the bottom, the signal
path in the middle and the PMOS sources at the top. Each part brings its nets out on
vertical metal3 straps. Above each tier runs a wiring channel, where every net of the
tier has one horizontal metal4 track, and the straps rise into it. A net of two
channels, and vdd and vss, also get a metal3 riser in a spine right of the tiers,
which joins their tracks. Straps and risers cross only tracks, on another metal,
and a cut is drawn only where a net meets itself. Each part keeps its own tap ring,
tied up to the vdd or vss track of its channel.

One guard ring surrounds the block. Its inner p-tap ring on vss is the tie of the
isolated p-well, an n-well ring on vdd overlaps the edge of the deep n-well under the
whole block, and the outer p-tap ring is on vsub. The PMOS parts' n-wells lie inside
the deep n-well, which is on vdd through the n-well ring. Every port is labelled on
its metal4 track or, for vsub, on the outer ring, all in the top cell.

Matched nets. The two outputs, the two replica drains, the two inputs and the
cascode sources da and db are drawn with equal cuts, and the build stops when a pair
would differ. Their drawn lengths are made equal by a stub on the shorter net, below
its riser or along its own track, and the matched nets of a part share one side of
it, side by side. The inputs and the replica drains take the lowest tracks of their
channel, 3.6 um apart. The next track, 2 um above them, is a 1 um vss track, and the
outputs and vdd take the highest tracks. No part lies under a channel, so no track
passes over a resistor body. ``studies/coupling/run`` reads the extracted netlist;
its run of 2026-12-25 on the layout of commit c5a881b finds no capacitor between an
input or replica drain and an output, 21 to 34 fF from each of them to vss, and
3.0 fF from ra to vdd against 0.24 fF from rb, an imbalance of the replica pair's wiring (``studies/coupling``).

=================== ======= =======
cell                width   height
                    (um)    (um)
=================== ======= =======
feedforward_ota     318.6   190.2
plain_pair          188.5   163.6
=================== ======= =======

Both layouts pass the kit's KLayout deck and Magic's full rules, LVS with pins and
sizes, and extraction in ``signoff run signoff/sky130.toml``. The area row, a
stretch row of at most 10000 um2, is printed and missed: the bounding box of
feedforward_ota holds 60611 um2, since the gate area of the PMOS sources alone is
over 2600 um2 and the channels hold up to 20 tracks.

The locked rows are judged on a netlist extracted with wiring capacitance only
(parasitics "c"). signoff also extracts a copy of the block, feedforward_ota_rc, with
wire resistance (parasitics "rc"), and the bench integrator_rc runs the integrator on
it at the five corners for the project row excess_phase_rc_mhz, which holds the
locked limit of at least 10 MHz. The copy is the same layout under another top-cell
name (``make`` writes it with ``dacprims.rename``), because signoff extracts each cell
one way. Only the integrator runs on "rc". A one-off ``signoff sim`` of the
integrator, thd and gm benches with "rc" on both blocks, on an earlier layout
(2026-12-24, outside CI, ``--samples 0``), took 80 minutes of processor time for
those three benches at the five corners, and its netlist holds 33,000 lines against
660, so "rc" for every bench, the samples and the faults does not fit CI's 60 minutes
on two cores.

The res_xhigh_po generator draws a unit of l = 1.335 um as 1.34 um, and the extracted
netlist carries 1.34. The own gm check on the extracted netlist (``make
gm-generic-extracted``, run by CI) reads gm 0.11 to 0.18 uA/V below the schematic at
the five corners, and a copy of the extracted netlist with the units set back to
1.335 um gives the schematic's gm and supply current to the printed digit.

After extraction on sky130
--------------------------

The figures are from ``signoff run signoff/sky130.toml`` (``make signoff-sky130``) of
2026-12-25 on the extracted netlists, on the working tree over commit 737bf25 with
the schematics of commit c5a881b, where SIGNOFF PASS held every row and caught all
five faults. The tables are written by ``make doc-tables`` from that run's
``spec/values.csv``. The margin is the distance to the nearer bound in the row's
unit. The second table is the integrator on feedforward_ota_rc, the copy extracted
with wire resistance. The sky130 figures at -40 and 85 degC are of res_xhigh_po
without its temperature coefficient, which the library that signoff loads does not
apply; gm and the supply current are also given with it (gm and supply with the
generic resistor model), where the supply current reads 204.6 uA at fast_hot after
extraction against 186.9 uA in the table.

.. include:: tables/feedforward_ota_sky130_extracted.rst

.. include:: tables/feedforward_ota_rc_sky130_extracted.rst

.. image:: figures/integrator_phase_sky130.png

The plot shows the integrator's excess phase on the extracted block at the five
corners, dashed without C*c and solid with it (``studies/cstar_sweep/plot``). Without
C*c the lead crosses 1 degree between 4.9 and 6.6 MHz. C*c was chosen with the sweeps
of ``studies/cstar_sweep`` on the layout with 10 um units that the design change
first drew, where 8 um gave the greatest least 1 degree frequency over both
extractions (19.42 MHz on "c" and 18.96 MHz on "rc"). The same sweeps on the final
layout with 8 um units give the table below. There 8 and 8.5 um read 16.34 and
16.74 MHz at least over both extractions, and the layout keeps 8 um.

============= ========================== ==========================
C*c side (um) least f1deg on "c" (MHz)   least f1deg on "rc" (MHz)
============= ========================== ==========================
0             4.89 (slow_hot)            5.33 (slow_hot)
7             10.88 (fast_cold)          not run
7.5           12.69 (fast_cold)          22.43 (slow_cold)
8             16.34 (fast_cold)          19.68 (slow_cold)
8.5           20.53 (slow_cold)          16.74 (slow_cold)
9             17.49 (slow_cold)          13.77 (slow_cold)
9.5           14.39 (slow_cold)          not run
10            11.60 (slow_cold)          not run
============= ========================== ==========================

cmloop drives a common-mode current into both outputs of the extracted block and
reads the peak of (ra + rb)/2 over its low-frequency value. sky130 peaks 0.72 dB
(fast_hot) to 1.84 dB (slow_hot) at 6.6 to 10 MHz, which leaves 1.16 dB to the
project's 3 dB.

The mismatch rows of signoff draw 20 samples at tt, and the project rows
psrr_mismatch_corners_db and thd_mismatch_corners_pct draw 20 at slow_hot and
fast_cold. A run of 100 samples at tt on the extracted netlists, outside CI
(``signoff sim signoff/sky130.toml gm psrr thd --corner tt --samples 100 -j 2 --out
/tmp/mc100/sky130`` of 2026-12-25 on the layout of commit c5a881b, 21 minutes while
other runs shared the cores), converged within the rails in every sample and read the
figures below.

========= ===================== ======== ===========
figure    range over 100        limit    worst at
========= ===================== ======== ===========
thd_pct   0.133 to 0.409 %      1 %      sample 83
margin_db 19.05 to 29.61 dB     10 dB
gm_uav    37.17 to 40.37 uA/V   30 to 50 sample 62
psrr_db   40.96 to 70.49 dB     40 dB    sample 34
========= ===================== ======== ===========

The least psrr_db of the 100 samples keeps 0.96 dB to its limit, against 5.63 dB in
the 20 samples of signoff's row, so the row's margin rests on the draw.

sg13g2
------

The sg13g2 block is the same circuit on sg13_hv_nmos, sg13_hv_pmos, rppd and
cap_cmim at 3.3 V, with vcm at 1.5 V. R and the bias resistor are rppd units
(w = 1 um, l = 16 um), not the rhigh that the requirements name. rhigh spreads
2.205 over the corners against the 1.67 that the gm band allows, and rppd spreads
1.246 (``studies/resistor_corners``). rhigh stays a primitive with its own test
cells. These units differ from the sky130 block.

============================== ========================================================
group                          sg13g2 unit (W/L in um) and count
============================== ========================================================
main, replica pairs, bias core nmos 5/3.5, 4 a side; core 2 and 7
error pairs                    nmos 2.5/1.75, 4 a side
bias resistor, replica R       rppd 1/16, 5 in series, and 3 in series a side
output sources                 pmos 68/4, 2 a side, under a pmos cascode of 16/1
pmos cascode bias              pmos diode 1/4 fed by one nmos bias unit
replica cmfb sense             nmos 4/1, with 2 tail units a pair
replica source                 pmos diode 4/1 of 3 units against 7 on rc
output cmfb sense              nmos 2/2, with 3 tail units a pair
start-up                       pmos 0.5/20, nmos 4/1
error gate R (RGA, RGB)        rppd 1/16, 2 in series a side, inp to dinp and inn to dinn
C*c                            none
============================== ========================================================

The core's seven units against two give a K of 3.5, which puts g3 R near 1 on this
kit. The start-up PMOS is longer and its NMOS wider than on
sky130, because a 0.42/8 um sg13_hv_pmos under the full supply held the start-up
node high enough to keep MU3 conducting once the core ran.

The replica common-mode loop differs from sky130's. At 3.3 V an NMOS sense pair can
pull the PMOS gate low enough, so the sense devices on vcm (MS3B, MS4B) drain straight
into prc, the gate of the replica source, and the devices on ra and rb drain into vdd.
The diode MR1 holds three units against the seven of MR2 on rc, and each sense pair
has two tail units, which keeps the replica drains within -12 and +3 mV of vcm after
extraction. C1 of 12 by 12 um stays from rc to prc.

The first sg13g2 block folded the sense current into an NMOS diode of 1/8 um and
mirrored it into the replica source, as sky130 does. With a common-mode current
driven into both outputs, its extracted netlist peaked in (ra + rb)/2 by +11.2 dB at
9.1 MHz (tt), +12.2 dB at 11.0 MHz (fast_cold) and +12.8 dB at 10 MHz (fast_hot),
against at most 0.7 dB on sky130. The fold node carried about 170 fF of wiring and
gate capacitance after extraction, and the long, weak diode that loaded it put a pole
near the loop's crossover, where C1 gives no phase back. Hand-edited copies of the
extracted netlist, run outside CI, traced the peak to that node. Removing its wiring
capacitance took a peak of 22.8 dB down to 1.8 dB, and a fold diode four times wider
brought the peak to 0.1 to 0.7 dB, but moved the replica drains 39 to 93 mV below vcm
and left 17.6 dB of THD margin. The same peak was the narrow lead near 12 MHz that
the first C*c sweep on sg13g2 had left untraced. Without the fold the loop has one
pole fewer. The cmloop bench read 0.20 dB at most after extraction with C*c, and reads
0.13 dB at most (fast_cold) with the error gate strings (After extraction on sg13g2),
and the fault replica_loop_folded, which puts the fold back, reads 16.6 to 23.8 dB.

vcm is 1.5 V. The output common-mode sense devices drain into the diode of the
loop's mirror near 0.76 V, so at 1.7 V they left saturation at every corner and the
loop lost its gain (``studies/vcm_window``). At 1.5 V they keep 1.5 mV at tt and
140 mV at slow_cold and lack 6.3 mV at fast_cold and 120 mV at fast_hot, where the
output cascodes bound the window from below, so no vcm keeps every transistor
saturated at fast_hot. The rows hold at 1.5 V, with the output source unit of 68 um
balancing the NMOS tails, and the headroom is listed in ``signoff/pending``.
``studies/crossings`` finds THD at most 0.697 % with at least 18.8 dB of margin at the
sg13g2 crossings on the schematic, and at most 0.725 % with at least 18.5 dB after
extraction, where g3 R moves by up to +13.0 % against tt. The replica sense pairs keep
at least 1.37 V above saturation and bound no window.

The error pairs' gates on inp and inn (M3A, M4A) are fed through two rppd units a side
(RGA from inp to dinp, RGB from inn to dinn), in place of C*c. The error pair
subtracts the replica's drain (rb or ra) from the input, and the replica node's pole,
R with the gates and wiring on ra and rb, delays that drain, so the error current
carries a lead. The string delays the input at the other gate of the same pair by a
pole of the same kind, an rppd unit against gate and wiring capacitance, so the two
delays follow R together over the corners, while C*c's lag followed C*c over the
cascodes' transconductance. The units carry no DC current, so the operating point is
that of the design with C*c. Each unit adds about 4.2 kOhm at tt (a third of R, 12.54
kOhm in the replica bench) in series with an error pair's gate, whose thermal noise
reaches the output through the error pair as the replica R's does; no noise bench has
run yet.

The first sg13g2 layouts used C*c instead, from da and db to vss, chosen on the
extracted netlist: 12 um and, once the replica loop lost its fold, 12.5 um. With wire
resistance that left the 1 degree point at 8.65 MHz at fast_cold, and no side of C*c
met both rows (After extraction on sg13g2). The schematic with the strings meets
the excess-phase row at every corner, at 11.67 MHz at least (fast_cold), where the
schematic with 12.5 um of C*c read 5.22 MHz at slow_hot.

The figures are from ``signoff sim signoff/sg13g2.toml gm supply psrr integrator thd
startup swing replica --schematic --corner tt,slow_hot,fast_cold,slow_cold,fast_hot
--samples 0 -j 2 --out build/sim_sg`` of 2026-12-25, on the working tree over commit
5333c7d with the error gate strings. gm, idd, gain, vcm error and the replica bench's
figures are the same as in the run with 12.5 um of C*c, to the digits shown.

========== ======= ======= ====== ======= ====== ====== ======= ======= ======= ========
corner     thd     plain   margin gm      idd    gain   f1deg   vcm     swing   swing cm
           (%)     (%)     (dB)   (uA/V)  (uA)   (dB)   (MHz)   error   thd (%) (mV)
                                                                (mV)
========== ======= ======= ====== ======= ====== ====== ======= ======= ======= ========
tt         0.0893  4.089   33.2   39.21   137.2  64.2   19.7    8.9     0.243   10.6
slow_hot   0.1330  3.192   27.6   35.45   135.2  64.6   46.7    14.1    0.190   15.6
fast_cold  0.2010  5.142   28.2   43.56   141.8  63.2   11.67   3.6     0.282   5.6
slow_cold  0.1332  6.039   33.1   35.64   104.5  63.7   14.1    15.5    0.372   18.0
fast_hot   0.0769  2.693   30.9   43.44   178.0  61.3   56.8    13.7    0.141   14.9
========== ======= ======= ====== ======= ====== ====== ======= ======= ======= ========

psrr_db is at the 160 dB ceiling and bias_ratio is 1.000 at every corner and ramp.
From the replica bench of the same run, g3 R is 0.957 (slow_hot) to 1.043 (fast_cold)
against 0.995 at tt, within -3.8 and +4.9 %, and g2 R (op) 1.008 to 1.082. g3 R is
read from one error unit, whose current follows the replica drains' offset from vcm,
and most of its move from the design with the fold (0.971 to 1.017) follows the
offset. The replica drains sit within -4.9 and +3.2 mV of vcm with the outputs at vcm.
``signoff sim signoff/sg13g2.toml gm psrr thd --schematic --corner tt --samples 20 -j
2 --out build/sim_sg_mm`` of the same day, on the schematic with 12.5 um of C*c, drew
20 samples: thd_pct 0.093 to 0.237 %, gm_uav 38.86 to 39.63 uA/V and psrr_db 59.7 to
83.3 dB.

Layout on sg13g2
----------------

The sg13g2 blocks are drawn by the same block function from the same part list,
with the kit module supplying what differs: the SG13_dev PCells, written by KLayout,
a poly head above each gate, nBuLay under the whole block with an n-well ring and an
n-tap 1 um wide over its edge, and MiM straps on Metal5 that drop to the Metal3 of
the wiring by a via stack. The PMOS cascodes of the outputs (MQ1A, MQ1B) and their
diode (MQ2) are parts of their own in the PMOS tier. The kit's KLayout deck holds a latch-up
rule for N+ diffusion only (LU.b), none like sky130's LU.3 for P+ diffusion in an
n-well, so the tall PMOS rows get no tap columns on this kit. Every NMOS part keeps its own
p-tap ring, so no N+ diffusion outside an n-well lies further than 20 um from a p-tap
(LU.b) however wide the block. The project's own rule script
(``python -m dacprims.checks.sg13g2_rules``, run by ``make rules`` and CI) measures
LU.b and the wide-metal spacing rules on both blocks and reports both clean.

=================== ======= =======
cell                width   height
                    (um)    (um)
=================== ======= =======
feedforward_ota     333.2   223.4
plain_pair          243.6   191.4
=================== ======= =======

Both layouts pass the kit's KLayout deck, LVS with pins and sizes, and extraction in
``signoff run signoff/sg13g2.toml``. The area row is printed and missed, 74431 um2
against 10000 (73764 um2 with C*c and without the error gate strings).
``studies/coupling`` finds, as on sky130, no capacitor between an input or replica
drain and an output, 20 to 47 fF from each of them to vss, and 0.31 fF from ra to vdd
against 0.19 fF from rb.

After extraction on sg13g2
--------------------------

The figures are from ``signoff run signoff/sg13g2.toml`` (``make KITS=sg13g2
signoff-sg13g2``) of 2026-12-25 on the extracted netlists, on the working tree over
commit 5333c7d with the error gate strings and without C*c, with parasitics "c" as on
sky130 and "rc" for feedforward_ota_rc. The tables are written by ``make doc-tables``
from that run's ``spec/values.csv``.

.. include:: tables/feedforward_ota_sg13g2_extracted.rst

.. include:: tables/feedforward_ota_rc_sg13g2_extracted.rst

The excess phase at 10 MHz, read from the same run's integrator tables with
``dacprims.analysis.phase.excess_phase``, and the 1 degree frequency are:

========== ===================== =====================
corner     "c": phase, f1deg     "rc": phase, f1deg
========== ===================== =====================
tt         +0.12 deg, 23.75 MHz  +0.28 deg, 25.28 MHz
slow_hot   -0.40 deg, 16.05 MHz  -0.27 deg, 17.35 MHz
fast_cold  +0.68 deg, 33.58 MHz  +0.88 deg, 12.24 MHz
slow_cold  +0.47 deg, 25.43 MHz  +0.65 deg, 26.65 MHz
fast_hot   -0.24 deg, 20.15 MHz  -0.10 deg, 21.96 MHz
========== ===================== =====================

The spread between fast_cold and slow_hot at 10 MHz is 1.08 degree on "c" and 1.15 on
"rc", against 1.88 and 1.97 with 12.5 um of C*c. The least 1 degree frequency is
16.05 MHz on "c" and 12.24 MHz on "rc". An earlier signoff run of the same design
that day read 12.01 MHz at fast_cold and 25.17 MHz at tt on "rc", and every "c"
figure the same to the digit. The clean-clone CI run of commit 9bf16aa read 12.24 and
25.28 MHz again. Which step of the "rc" extraction or run differed in the earlier run
is not traced.

**The design with C*c.** Until 2026-12-25 the sg13g2 block took its lag from C*c,
from da and db to vss, and met the locked row on "c" but not excess_phase_rc_mhz.
The sweeps of ``studies/cstar_sweep --kit sg13g2`` on that extracted block gave the
least 1 degree frequency over the corners below. On "c" only 12.5 um met the row, at
10.46 MHz (slow_hot). On "rc" no side reached 10 MHz: at 10 MHz fast_cold kept a lead
of 1.11 degrees and slow_hot a lag of 0.86 with 12.5 um units, and a larger C*c only
traded one for the other. The lead follows R and the wiring capacitance of ra and rb,
while C*c's lag follows C*c over the cascodes' transconductance, which spreads more
between the cold and the hot corners.

============= ========================== ==========================
C*c side (um) least f1deg on "c" (MHz)   least f1deg on "rc" (MHz)
============= ========================== ==========================
0             3.07 (slow_cold)           2.89 (slow_cold)
6             3.89 (slow_cold)           not run
8             4.56 (fast_cold)           4.16 (fast_cold)
9.5           5.38 (fast_cold)           not run
11            6.88 (fast_cold)           6.03 (fast_cold)
11.5          7.71 (fast_cold)           not run
12            8.90 (fast_cold)           7.46 (fast_cold)
12.5          10.46 (slow_hot)           8.65 (fast_cold)
12.75         9.56 (slow_hot)            9.50 (fast_cold)
13            8.74 (slow_hot)            9.27 (slow_hot)
14            6.27 (slow_hot)            6.57 (slow_hot)
16            3.71 (slow_hot)            not run
============= ========================== ==========================

Three attempts followed, each run outside CI on 2026-12-25 at fast_cold and slow_hot
(then at all five corners for the design kept).

1. Output cascodes of other sizes (MX1A, MX1B at 10/1, 5/0.5, 4/0.7, 40/0.5 and
   20/0.45 against 20/0.5, laid out and extracted, C*c 12.5 um). The spread on "rc"
   at 10 MHz grew from 1.97 to 3.2 to 4.1 degrees with the narrower devices and fell
   only to 1.76 with 40/0.5. 11 um of C*c alone gave 1.71, so the spread follows the
   amount of C*c's lag, not the cascodes' inversion level (``studies/cstar_sweep``).
2. rppd units in series with the error pairs' input gates, added to copies of the
   extracted "rc" netlist without wiring on the new nodes. Six units without C*c
   read 12.86 MHz at fast_cold and 15.34 MHz at slow_hot, five units with 6 um of
   C*c 13.93 and 13.57 MHz; the spread fell to 1.25 to 1.44 degrees.
3. The strings drawn by the resistor_string primitive. Five units a side with 6 um of
   C*c read 1.17 MHz (slow_hot) after extraction: every node of the string took 13 to
   20 fF of wiring and dinp 38 fF. The sum over the nodes of the resistance upstream
   (4.2 kOhm a unit) times the node's capacitance, taking 17 fF at each inner node and
   68 fF at dinp (its wiring and an assumed 30 fF of gates), is 2.14 ns, or 7.7
   degrees at 10 MHz, the size of the -5.9 to -8.3 degrees read at 10 MHz on "rc".
   With one unit and 6 um of C*c "rc" read 5.32 MHz (fast_cold), with two units and 6
   um 8.69 MHz (slow_hot), and with two units without C*c 12.24 MHz on "rc" and 16.05
   MHz on "c". Two units of l = 18 um read 14.37 and 13.04 MHz, 0.8 MHz more at the
   least. The block keeps two units of the 1/16 unit of R without C*c, so that the
   strings and R are one unit and spread together; the 18 um strings remain a way to
   that margin. A C*c under 6 um does not build, because the capacitor is then too
   narrow for its two straps.

The fault error_gate_bypassed joins the error pairs' gates to inp and inn again and
reads 3.13 to 5.18 MHz on "rc" (table of faults below).

A run of 100 samples at tt on the extracted netlists, outside CI (``signoff sim
signoff/sg13g2.toml gm psrr thd --corner tt --samples 100 -j 2 --out /tmp/mc100/sg13g2``
of 2026-12-25 on the design with the error gate strings, about 18 minutes on two
cores), converged within the rails in every sample and read the figures below. The
same run on the design with 12.5 um of C*c had read thd_pct 0.174 to 0.292 %, gm_uav
38.57 to 39.67 uA/V and psrr_db 48.72 to 55.04 dB.

========= ===================== ======== ===========
figure    range over 100        limit    worst at
========= ===================== ======== ===========
thd_pct   0.163 to 0.254 %      1 %      sample 33
margin_db 23.84 to 28.50 dB     10 dB
gm_uav    38.64 to 39.70 uA/V   30 to 50 sample 84
psrr_db   49.62 to 56.96 dB     40 dB    sample 70
========= ===================== ======== ===========

thd_margin_floor_db on sg13g2 is 21.713 dB, the worst-corner margin of the clean
extracted design with the fold (24.713 dB at slow_hot) less 3 dB, and it is not
lowered afterwards. The design without the fold read 24.46 dB there, and the design
with the error gate strings reads 25.00 dB (slow_hot). The faults of
signoff/sg13g2.toml run on the extracted netlist and are caught as on sky130. The
table below gives the figures of the same run.

==================== ================================================ ======================== ======================================
fault                patch                                            caught by                figure seen
==================== ================================================ ======================== ======================================
error pair mis-sized tests/faults/sg13g2_error_pair_missized.patch    thd_margin_floor_db      9.2 to 11.6 dB at the corners
R doubled            tests/faults/sg13g2_r_doubled.patch              spec:gm_uav              -4.5 to 1.5 uA/V at the corners
guard ring deleted   tests/faults/sg13g2_guard_ring_deleted.patch     lvs                      the port vsub has no label
start-up removed     tests/faults/sg13g2_startup_removed.patch        spec:startup_ratio       4.1e-4 to 1.1e-3
replica loop folded  tests/faults/sg13g2_replica_loop_folded.patch    spec:cmloop_peak_db      16.6 to 23.8 dB at the corners
error gate bypassed  tests/faults/sg13g2_error_gate_bypassed.patch    spec:excess_phase_rc_mhz 3.13 to 5.18 MHz at the corners
==================== ================================================ ======================== ======================================

No own gm check was written for sg13g2. signoff simulates sg13g2 on the kit's own
libs.tech/ngspice corner libraries, the ones that ``studies/resistor_corners``
measured rppd's spread on.
