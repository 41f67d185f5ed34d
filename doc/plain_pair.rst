plain_pair
==========

plain_pair is the reference cell of the feedforward OTA. It is the OTA's main pair
alone at the same tail current, with an NMOS cascode above each drain, a PMOS current
source on each output (cascoded on sg13g2) and a common-mode loop that holds the
outputs at vcm by acting on part of the tail. The cascode gate is derived from vcm by
a follower and a weak diode. The THD bench is written to drive it beside
feedforward_ota from the same sources, so that the OTA's distortion margin is read
against it.

On sky130, plain_pair has its own copy of the OTA's constant-gm bias core with its
start-up devices (XMU1 to XMU3), so that both cells are biased alike at every
corner, and it has no bias pin. The core is a beta multiplier of nine nfet_01v8 units
against two, all at W = 1.7 um and L = 3.5 um, with five res_xhigh_po units from its
source node rs to vss, and its PMOS mirror feeds the tail reference, the common-mode
diode and the cascode-gate diode. The start-up PMOS XMU1 is W = 0.42 um and
L = 16 um. The main pair is that of the OTA, four units a side of nfet_01v8 at
W = 1.5 um and L = 3.5 um, with the OTA's cascodes, PMOS output sources and
common-mode loop.

On sg13g2, plain_pair likewise has its own copy of the OTA's core with the same
start-up devices, and no bias pin. The core is a beta multiplier of seven
sg13_hv_nmos units against two, all at W = 5 um and L = 3.5 um, with five rppd units
of W = 1 um and L = 16 um from rs to vss. The main pair is that of the OTA on
sg13g2, four units a side of sg13_hv_nmos at W = 5 um and L = 3.5 um. Each PMOS
output source (XMO1A1, XMO1B1, W = 68 um, L = 4 um) is cascoded by XMQ1A or XMQ1B,
whose gate is held by the diode XMQ2 on a current mirrored from the tail reference.

The schematic (``xschem/KIT/plain_pair.sch``) is the only source of the device sizes.
On both kits, ``make layouts`` draws the cell from the primitives into
``build/gds/KIT/plain_pair.gds``, and its figures after extraction have a section of
their own for each kit. Every other figure below is of the schematic.

Ports
-----

=========== ========= ======================================================
port        direction description
=========== ========= ======================================================
inp, inn    in        differential input, common mode at vcm
outp, outn  out       differential output current, common mode held at vcm
vcm         in        common-mode reference
vdd         supply    1.8 V (sky130) or 3.3 V (sg13g2)
vss         supply    ground
vsub        supply    substrate tie
=========== ========= ======================================================

Operating point
---------------

On sky130, vcm is 1.12 V, the value chosen for feedforward_ota, and plain_pair shares
it. The operating-point deck of ``studies/plain_pair/run`` holds the inputs at
vcm and the outputs at vcm and at outp = vcm +- 0.1 V (outn opposite), and prints the
magnitude of vds less vdsat of every transistor except the start-up devices, which
rest in triode or off once the core runs. Its run of 2026-12-25 at commit c5a881b
reads vcm at 1.12 V at every corner. Every transistor is saturated at tt, fast_cold
and slow_cold. At slow_hot and fast_hot, both at 1.62 V, XMP5 is not. It is the PMOS
that feeds the cascode-gate diode, and the cascode gate sits near 1.52 V, which leaves
about 0.1 V across it. Every other transistor keeps at least 109 mV at slow_hot and
85 mV at fast_hot, the least being a sense device on vcm (XMS1B, XMS2B). At 1.12 V,
therefore, not every transistor of plain_pair is saturated at the bench's corners.

========== ================ ========================= =========
corner     XMP5 (mV)        others, least (mV)        vcasc (V)
========== ================ ========================= =========
tt         180.5            157.4 (XMS1B)             1.498
slow_hot   -29.1            109.3 (XMS1B)             1.515
fast_cold  455.8            188.5 (XMN3A1)            1.419
slow_cold  139.6            196.7 (XM1A1)             1.392
fast_hot   -58.5            84.7 (XMS1B)              1.518
========== ================ ========================= =========

The margins are the least over the three output states, and vcasc is taken with the
outputs at vcm.

On sg13g2, vcm is 1.5 V, the value that ``benches/sg13g2.param`` sets for
feedforward_ota, whose window on this kit is the subject of ``studies/vcm_window``.
Saturation of plain_pair there is checked by the same operating-point deck of
``studies/plain_pair/run``, which reads vdss of the PSP model on this kit. Its run of
2026-12-24 reads vcm at 1.5 V at every corner. The sense devices on vcm (XMS1B and
XMS2B) drain into the common-mode diode XMC1 near 0.76 V, which leaves them only just
saturated at tt and slow_hot and below saturation at fast_cold and fast_hot. At
fast_hot the NMOS output cascodes (XMX1A, XMX1B) also lack 23 mV. At 1.7 V, where
the cell was first measured, the sense devices were below saturation at every corner.

========== ============================================ =========
corner     least margin (mV)                            vcasc (V)
========== ============================================ =========
tt         +1.5 (XMS1B)                                 2.002
slow_hot   +5.8 (XMS1B)                                 2.081
fast_cold  -6.3 (XMS1B, XMS2B)                          1.930
slow_cold  +140.4 (XMS1B)                               1.903
fast_hot   -120.3 (XMS1B, XMS2B), -23.0 (XMX1A, XMX1B)  2.114
========== ============================================ =========

The margins are again the least over the three output states, and vcasc is taken
with the outputs at vcm.

Testbenches
-----------

The benches are listed in ``signoff/sky130.toml`` and ``signoff/sg13g2.toml``, and
both kits run the same decks in ``benches/``. They place feedforward_ota with vss and
vsub at ground and vdd from the corner, and the THD bench drives plain_pair beside it
from the same sources. ``studies/plain_pair/run`` derives plain_pair copies of the
gm, supply, psrr, integrator, startup and swing decks for each kit, with plain_pair in
place of the OTA and the lines that read the replica left out. It runs them with
``signoff sim`` on a configuration of its own that holds plain_pair alone and
includes the kit's locked limits, so that signoff assembles them as it does the decks
of the OTA. The per-kit value of vcm is in ``benches/sky130.param`` and
``benches/sg13g2.param``, which each configuration includes under ``[spice]``.

======= =======
kit     vcm
======= =======
sky130  1.12 V
sg13g2  1.5 V
======= =======

On both kits vcm is that of feedforward_ota. signoff places the ``[spice]`` include
ahead of the deck, and the last ``.param`` wins, so no deck may define vcm itself. The
assembled deck of each run (``spec/BENCH/CORNER/run.sp`` in the run's folder) shows
the include, and the operating point reads vcm at 1.12 V on sky130 and 1.5 V on
sg13g2.

``signoff sim`` empties its run folder on every call. The folder is
``build/signoff/KIT.sim.BENCH`` by default, with the names joined by ``+`` when
several benches are given, so a bench run corner by corner keeps only the decks of
the last corner. Every corner is therefore run in one call, with the corners listed
in ``--corner``, as in the call that ran the sg13g2 benches on feedforward_ota::

    signoff sim signoff/sg13g2.toml gm supply psrr integrator thd startup swing replica \
        --schematic --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 3 \
        --out build/sim_sg

The call keeps the deck and log of every corner in ``spec/BENCH/CORNER/`` and of
every mismatch sample in ``spec/BENCH/CORNER_sample_N/``. The list in ``--corner``
takes the place of each row's corners, so the mismatch rows draw their 20 samples at
every corner. Without ``--corner`` the five corners run as well, but the samples are
drawn at tt alone. A run that must not replace an earlier one is given its own folder
with ``--out``.

The benches follow the architecture's table, with these differences.

gm
    The figure is the real part of (i_outp - i_outn) / 2 at 10 kHz for 1 V of
    differential input, in uA/V, with i_out the current that leaves the output pin
    into its 0 V hold source. A gm of the wrong sign therefore reads negative.

psrr
    Two AC runs at 1 MHz are made, the first with the differential input and the
    second with 1 V on vdd alone, and the figure is gm over the supply's
    transconductance to (i_outp - i_outn) / 2. The schematic is exactly symmetric, so
    the supply reaches the differential output only by rounding, and the nominal
    figure means nothing. The deck holds the figure at a ceiling of 160 dB whenever
    the ratio is below 1e-8, and says so in its log. The mismatch samples at tt,
    which lie between 73 and 109 dB on sky130 and between 73 and 109 dB on sg13g2, are
    the real measure.

integrator
    Each output is free with 1 pF to ground. A bench-only loop feeds v_od back to
    the differential input through a first-order low-pass at 0.16 nHz, which holds
    the outputs against offset at DC and is open from 1 Hz up. The table is v_od
    over the applied v(inp) - v(inn), so it is the open-loop response at every
    frequency. It is written with wrdata at 100 points a decade from 1 Hz to 1 GHz
    and read by ``dacprims.analysis.phase``.

thd
    The output difference over the last 2 of 5 periods, with the step held at 1 ns,
    is read by ``dacprims.analysis.thd``. ngspice's ``fourier`` of the last period is
    kept in the log for comparison and agrees within 0.0001 % at every corner of both
    kits. feedforward_ota and plain_pair are driven side by side on both kits, and
    ``dacprims.analysis.margin`` prints thd_pct, thd_plain_pct and margin_db.

startup
    vcm ramps with vdd, so every node starts at zero. The transient ends 20 us after
    the ramp, where both figures are taken, and the deck runs it for the 1 us and the
    100 us ramp in turn. The operating-point value of bias_ratio is taken from an
    operating point with every source at its DC value. bias_ratio is v(rs), the top
    of the bias resistor of the constant-gm core, over its operating-point value, so
    a dead core reads near 0.

swing
    The outputs are free with 1 pF and the inputs of a second block on
    each, and the loop of the integrator bench closes around the cell. The drive is
    set from the AC gain at 1 MHz for 0.4 Vpp of v_od. swing_thd_pct is the THD of
    v(outp) - v(outn) over the last 2 of 5 periods, read by ``dacprims.analysis.thd``,
    and swing_cm_mv is the largest departure of the output common mode from vcm over
    those periods. In the copy for plain_pair the second block is a plain_pair.

plain_pair has no replica, so its benches print no replica drain distance and no
g2 R.

The gm figure was compared with half the transconductance of one side of the input
pair at the operating point of the gm bench, from @m[gm] of the input devices. For a
plain pair the two should nearly agree. The operating-point deck of
``studies/plain_pair/run`` prints four times @m[gm] of XM1A1 over 2, with the inputs
and outputs at vcm. On sky130 its run of 2026-12-25 at commit c5a881b gives
40.66 uA/V at tt against the bench's 40.47 uA/V, and 0.47 to 0.57 % above the bench
at every corner. On sg13g2 the run of 2026-12-24 gives 41.21 uA/V at tt against the
bench's 41.12 uA/V, and 0.17 to 0.24 % above the bench at every corner.

sky130
------

The figures of plain_pair alone were made on 2026-12-25 by ``studies/plain_pair/run``
on the working tree over commit c5a881b, on the netlist that ``make netlists`` wrote
from the schematic (``build/netlist/sky130/plain_pair.spice``), with vcm at 1.12 V.
For sky130 it made these two calls::

    signoff sim build/studies/plain_pair/sky130/plain_pair_sky130.toml gm supply psrr \
        integrator startup swing operating --schematic \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/studies/plain_pair/sky130/corners
    signoff sim build/studies/plain_pair/sky130/plain_pair_sky130.toml gm psrr \
        --schematic --corner tt --samples 20 -j 2 \
        --out build/studies/plain_pair/sky130/samples

thd_plain_pct is that of the OTA's THD bench, from the call of 2026-12-25 that ran the
sky130 benches on feedforward_ota (``doc/feedforward_ota.rst``, Operating point)::

    signoff sim signoff/sky130.toml gm supply psrr integrator thd startup swing replica \
        --schematic --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/sim_all

The locked rows bind feedforward_ota, so signoff judges none of them on plain_pair,
and these figures are for comparison only.

========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
corner     thd_plain_pct gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv swing_thd_pct swing_cm_mv
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
tt         3.489         40.47  61.02  160     58.84      3.46      1.000      14.94        0.059         16.46
slow_hot   2.742         35.12  59.02  160     54.36      3.04      1.000      15.56        0.051         16.90
fast_cold  5.233         48.60  62.00  160     62.06      3.94      1.000      14.46        0.069         16.56
slow_cold  8.054         36.36  38.84  160     58.71      2.81      1.000      11.32        0.133         14.30
fast_hot   1.497         45.02  93.01  160     52.15      4.08      1.000      19.21        0.033         20.23
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========

psrr_db is the ceiling at every corner. bias_ratio lies within 2.4e-6 of 1 for both
ramps at every corner, and vcm_error_mv is the same for both ramps to within 10 nV.
The swing bench drove v_od to between 0.3996 and 0.4000 Vpp over the measured periods
at every corner.

The second call drew 20 mismatch samples at tt with signoff's fixed seeds.

========== ============== ==============
corner     gm_uav         psrr_db
========== ============== ==============
tt         38.80 to 41.99 73.0 to 109.0
========== ============== ==============

sky130 after extraction
-----------------------

The figures after extraction were made on 2026-12-25 on the
``build/gds/sky130/plain_pair.gds`` that ``make layouts`` wrote on the same tree, by
``studies/plain_pair/run --extracted``. It made the two calls of
the sky130 section without ``--schematic``, so signoff extracted plain_pair from the
GDS with Magic and simulated that netlist, with vcm at 1.12 V::

    signoff sim build/studies/plain_pair/sky130-extracted/plain_pair_sky130.toml gm supply \
        psrr integrator startup swing \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/studies/plain_pair/sky130-extracted/corners
    signoff sim build/studies/plain_pair/sky130-extracted/plain_pair_sky130.toml gm psrr \
        --corner tt --samples 20 -j 2 \
        --out build/studies/plain_pair/sky130-extracted/samples

The extracted netlist carries wiring capacitance only (181 capacitors, no wire
resistance), which is signoff's default for a cell. Both plain_pair instances of the
swing bench are extracted. The operating-point deck is not run, because it reads @m
values of devices that extraction renumbers. thd_plain_pct is not given, because the
THD bench is not among the decks of the study.

========== ====== ====== ======= ========== ========= ========== ============ ============= ===========
corner     gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv swing_thd_pct swing_cm_mv
========== ====== ====== ======= ========== ========= ========== ============ ============= ===========
tt         40.37  60.59  61.73   58.88      2.78      1.000      14.90        0.057         16.46
slow_hot   35.05  58.61  60.79   54.40      2.43      1.000      15.52        0.051         16.90
fast_cold  48.49  61.56  63.32   62.08      3.17      1.000      14.43        0.066         16.57
slow_cold  36.27  38.59  60.80   58.73      2.24      1.000      11.30        0.134         14.35
fast_hot   44.92  92.26  63.00   52.21      3.31      1.000      19.16        0.033         20.19
========== ====== ====== ======= ========== ========= ========== ============ ============= ===========

bias_ratio lies within 9.3e-6 of 1 for both ramps at every corner, and vcm_error_mv is
the same for both ramps to within 0.3 uV. The swing bench drove v_od to between
0.3991 and 0.4000 Vpp over the measured periods at every corner.

The second call drew 20 mismatch samples at tt with signoff's fixed seeds. The
schematic's samples are given beside them.

========== ============== ==============
figure     extracted      schematic
========== ============== ==============
gm_uav     39.14 to 42.55 38.80 to 41.99
psrr_db    57.1 to 62.4   73.0 to 109.0
========== ============== ==============

psrr_db and f1deg_mhz move the most after extraction. psrr_db falls from the deck's
ceiling to between 60.8 and 63.3 dB, and its samples lie between 57.1 and 62.4 dB, so
the layout rather than mismatch now sets it. The extracted netlist couples outn to vdd
with 33.0 fF and outp with 23.0 fF. At 1 MHz the 10.0 fF difference alone carries
about 31 nA/V from vdd to (i_outp - i_outn) / 2, which against a gm of 40.37 uA/V
gives about 62.2 dB at tt, near the 61.7 dB measured. f1deg_mhz is 19 to 20 % lower
at every corner with the added wiring capacitance. gm_uav is 0.2 % lower and idd_ua
0.6 to 0.8 % lower at every corner. The extracted netlist gives each res_xhigh_po unit
of the bias core L = 1.34 um where the schematic has 1.335 um, and a longer resistor
lowers the current of the constant-gm core, which is consistent with both. dc_gain_db
rises by less than 0.07 dB, vcm_error_mv and swing_cm_mv move by less than 0.06 mV,
and swing_thd_pct moves by at most 0.0027 percentage points.

plain_pair has no rows of its own. Every row of ``signoff/sky130.limits.toml`` that
reads these figures names feedforward_ota, so plain_pair is held to none of the limits
below, which are given for comparison with the OTA. The margin is the distance of the
worst value from the nearer bound of the row, over the five corners or the 20 samples,
and it is negative where the value lies outside the row's limit. The schematic's
psrr_db is the deck's ceiling at every corner, so it gives no margin.

================ ==================== =============== ====================== ====== ================
figure           OTA row              limit           worst after extraction margin schematic margin
================ ==================== =============== ====================== ====== ================
gm_uav           gm_uav               30 to 50 uA/V   48.49 (fast_cold)      1.51   1.40
idd_ua           supply_ua            at most 250 uA  92.26 (fast_hot)       157.7  157.0
psrr_db          psrr_db              at least 40 dB  60.79 (slow_hot)       20.79  none
dc_gain_db       dc_gain_db           at least 40 dB  52.21 (fast_hot)       12.21  12.15
f1deg_mhz        excess_phase_mhz     at least 10 MHz 2.24 (slow_cold)       -7.76  -7.19
bias_ratio       startup_ratio        0.9 to 1.1      0.999991 (slow_cold)   0.100  0.100
vcm_error_mv     startup_vcm_error_mv at most 20 mV   19.16 (fast_hot)       0.84   0.79
swing_thd_pct    swing_thd_pct        at most 1 %     0.134 (slow_cold)      0.866  0.867
swing_cm_mv      swing_cm_mv          at most 20 mV   20.19 (fast_hot)       -0.19  -0.23
gm_uav, samples  gm_mismatch_uav      30 to 50 uA/V   42.55 (tt)             7.45   8.01
psrr_db, samples psrr_mismatch_db     at least 40 dB  57.07 (tt)             17.07  33.00
================ ==================== =============== ====================== ====== ================

f1deg_mhz at every corner and swing_cm_mv at fast_hot lie outside the OTA's limits
after extraction, as they do on the schematic. gm_uav, which lay above 50 uA/V at
fast_cold before commit c5a881b, now lies within 30 to 50 uA/V at every corner on both.

sg13g2
------

The figures of plain_pair alone were made on 2026-12-24 by
``studies/plain_pair/run sg13g2``, which made these two calls on the netlist that
``make netlists`` wrote from the schematic (``build/netlist/sg13g2/plain_pair.spice``),
with vcm at 1.5 V::

    signoff sim build/studies/plain_pair/sg13g2/plain_pair_sg13g2.toml gm supply psrr \
        integrator startup swing operating --schematic \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/studies/plain_pair/sg13g2/corners
    signoff sim build/studies/plain_pair/sg13g2/plain_pair_sg13g2.toml gm psrr \
        --schematic --corner tt --samples 20 -j 2 \
        --out build/studies/plain_pair/sg13g2/samples

thd_plain_pct is that of the OTA's THD bench, from the call of 2026-12-24 that ran the
sg13g2 benches on feedforward_ota, given under Testbenches above. As on sky130, these
figures are for comparison only.

========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
corner     thd_plain_pct gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv swing_thd_pct swing_cm_mv
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
tt         4.089         41.12  71.10  160     78.64      2.57      1.000      13.10        0.177         13.73
slow_hot   3.192         35.92  69.69  160     78.85      2.39      1.000      11.11        0.140         11.73
fast_cold  5.142         47.66  74.10  160     77.88      2.74      1.000      15.49        0.209         16.18
slow_cold  6.039         37.32  54.28  160     77.91      2.36      1.000      8.48         0.266         9.23
fast_hot   2.693         46.08  91.35  160     74.40      2.72      1.000      36.67        0.100         37.76
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========

psrr_db is the ceiling at every corner. bias_ratio lies within 1e-6 of 1 for both
ramps at every corner. The output common mode sits 37 mV off vcm at fast_hot, where
the sense devices on vcm are furthest below saturation, and 16 mV or less elsewhere.

The second call drew 20 mismatch samples at tt with signoff's fixed seeds.

========== ============== ==============
corner     gm_uav         psrr_db
========== ============== ==============
tt         39.66 to 42.46 72.7 to 109.1
========== ============== ==============

sg13g2 after extraction
-----------------------

The figures after extraction were made on 2026-12-24 by
``studies/plain_pair/run sg13g2 --extracted`` on the
``build/gds/sg13g2/plain_pair.gds`` that ``make layouts`` had written. The script made
the two calls of the sg13g2 section without ``--schematic``, so signoff extracted
plain_pair from the GDS with Magic and simulated that netlist with the kit's OSDI
modules, with vcm at 1.5 V::

    signoff sim build/studies/plain_pair/sg13g2-extracted/plain_pair_sg13g2.toml gm supply \
        psrr integrator startup swing \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/studies/plain_pair/sg13g2-extracted/corners
    signoff sim build/studies/plain_pair/sg13g2-extracted/plain_pair_sg13g2.toml gm psrr \
        --corner tt --samples 20 -j 2 \
        --out build/studies/plain_pair/sg13g2-extracted/samples

The extracted netlist carries wiring capacitance only (246 capacitors, no wire
resistance). signoff ties seven pieces of floating metal in it to ground through
1e15 ohm each, so that ngspice has a DC path from them. netgen matched the extracted
netlist to the schematic uniquely. Both plain_pair instances of the swing bench are
extracted. As on sky130, the operating-point deck is not run and thd_plain_pct is not
given.

========== ====== ====== ======= ========== ========= ========== ============ ============= ===========
corner     gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv swing_thd_pct swing_cm_mv
========== ====== ====== ======= ========== ========= ========== ============ ============= ===========
tt         41.12  71.10  59.76   78.64      2.32      1.000      13.10        0.154         13.72
slow_hot   35.92  69.69  58.42   78.85      2.14      1.000      11.11        0.122         11.71
fast_cold  47.66  74.10  61.22   77.88      2.50      1.000      15.49        0.182         16.17
slow_cold  37.32  54.28  58.89   77.91      2.14      1.000      8.48         0.234         9.22
fast_hot   46.08  91.35  60.73   74.40      2.46      1.000      36.67        0.081         37.78
========== ====== ====== ======= ========== ========= ========== ============ ============= ===========

bias_ratio lies within 1e-6 of 1 for both ramps at every corner, and vcm_error_mv is
the same for both ramps to within 1.4 uV. The swing bench drove v_od to between
0.4006 and 0.4020 Vpp over the measured periods at every corner.

The second call drew 20 mismatch samples at tt with signoff's fixed seeds. The
schematic's samples are given beside them.

========== ============== ==============
figure     extracted      schematic
========== ============== ==============
gm_uav     39.25 to 42.95 39.66 to 42.46
psrr_db    57.6 to 60.8   72.7 to 109.1
========== ============== ==============

As on sky130, psrr_db and f1deg_mhz move the most after extraction. psrr_db falls from
the deck's ceiling to between 58.4 and 61.2 dB, and its samples lie between 57.6 and
60.8 dB, so the layout rather than mismatch sets it. The extracted netlist couples
outn to vdd with 36.8 fF and outp with 11.6 fF, and it couples outp to pcasc, the gate
of the PMOS output cascodes, with 13.8 fF where outn has 0.7 fF. A copy of the tt
psrr deck that also prints the internal nodes shows pcasc moving 0.81 V for 1 V on vdd
at 1 MHz, so the two differences partly cancel. Weighted by the node voltages of that
run, the coupling capacitances that differ between the outputs carry about 49 nA/V
from vdd to (i_outp - i_outn) / 2, which against a gm of 41.12 uA/V gives about
58.4 dB at tt, near the 59.8 dB measured. f1deg_mhz is 8.9 to 10.3 % lower at every
corner with the added wiring capacitance, about half the fall on sky130, and
swing_thd_pct is 12 to 19 % lower.

The extracted transistors and rppd units have the sizes of the schematic, so gm_uav
and idd_ua agree with the schematic to within one part in a million at every corner,
and dc_gain_db agrees in every printed digit. vcm_error_mv moves by less than 2 uV and
swing_cm_mv by less than 0.02 mV. The gm_uav samples spread wider than the
schematic's although the nominal gm_uav is unchanged. The kit's mismatch models draw
each device's deviations with agauss from the sample's seed, and the extracted netlist
lists the devices in another order and adds 44 dummy devices, so sample N of the two
runs need not give a device the same deviations. The two ranges are therefore best
read as two sets of 20 draws, not as the same draws with and without the wiring.

As on sky130, plain_pair has no rows of its own. Every row of
``signoff/sg13g2.limits.toml`` and ``signoff/sg13g2.toml`` that reads these figures
names feedforward_ota, so plain_pair is held to none of the limits below, which are
given for comparison with the OTA. The margins are taken as in the sky130 table, and
the schematic's psrr_db again gives none.

================ ==================== =============== ====================== ====== ================
figure           OTA row              limit           worst after extraction margin schematic margin
================ ==================== =============== ====================== ====== ================
gm_uav           gm_uav               30 to 50 uA/V   47.66 (fast_cold)      2.34   2.34
idd_ua           supply_ua            at most 250 uA  91.35 (fast_hot)       158.7  158.7
psrr_db          psrr_db              at least 40 dB  58.42 (slow_hot)       18.42  none
dc_gain_db       dc_gain_db           at least 40 dB  74.40 (fast_hot)       34.40  34.40
f1deg_mhz        excess_phase_mhz     at least 10 MHz 2.137 (slow_cold)      -7.86  -7.64
bias_ratio       startup_ratio        0.9 to 1.1      0.999999 (slow_cold)   0.100  0.100
vcm_error_mv     startup_vcm_error_mv at most 20 mV   36.67 (fast_hot)       -16.67 -16.67
swing_thd_pct    swing_thd_pct        at most 1 %     0.234 (slow_cold)      0.766  0.734
swing_cm_mv      swing_cm_mv          at most 20 mV   37.78 (fast_hot)       -17.78 -17.76
gm_uav, samples  gm_mismatch_uav      30 to 50 uA/V   42.95 (tt)             7.05   7.54
psrr_db, samples psrr_mismatch_db     at least 40 dB  57.57 (tt)             17.57  32.73
================ ==================== =============== ====================== ====== ================

f1deg_mhz at every corner and vcm_error_mv and swing_cm_mv at fast_hot lie outside the
OTA's limits after extraction, as they do on the schematic.

Not measured yet
----------------

- On both kits, thd_plain_pct under mismatch, and the mismatch samples of gm_uav and
  psrr_db at corners other than tt.
- On both kits, the operating point after extraction, since extraction renumbers the
  devices that its deck reads, and thd_plain_pct after extraction.
