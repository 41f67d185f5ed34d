plain_pair
==========

plain_pair is the reference cell of the feedforward OTA. It is the OTA's main pair
alone at the same tail current, with an NMOS cascode above each drain, a PMOS current
source on each output (cascoded on sg13g2) and a common-mode loop that holds the
outputs at vcm by acting on part of the tail. The THD bench is written to drive it
beside feedforward_ota from the same sources, so that the OTA's distortion margin is
read against it.

Unlike the OTA, plain_pair takes its bias from outside. A current sunk by the ibias
pin sets an NMOS diode that feeds the fixed tail, the common-mode sense tails and a
PMOS reference for the output sources. The cascode gate is derived from vcm by a
follower and a weak diode. Device sizes are those of the schematic
(``xschem/KIT/plain_pair.sch``), which is their only source. The cell has no layout
yet, so every figure below is of the schematic.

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
ibias       in        bias current of 5 uA, sunk from vdd
=========== ========= ======================================================

Operating point
---------------

vcm was chosen from ``studies/vcm_window/run``, which sweeps it in 20 mV steps at the
five locked corners with the outputs held at vcm and at +-0.1 V differential, and
reports where every transistor keeps the magnitude of vds above its saturation
voltage. At each end of a corner's window it names the transistors that leave
saturation at the next step outside. The figures below are those of its run of
2026-12-24. The window that serves every corner is 0.96 to 1.14 V on sky130 and 1.50
to 1.94 V on sg13g2. On sky130 it is bounded below at slow_hot and slow_cold by the
common-mode part of the tail (Mt2), joined at slow_hot by the sense-pair tails (Mct1
and Mct2), and above at slow_hot by the PMOS that feeds the cascode-gate diode (Mpc).
On sg13g2 it is bounded below at slow_hot by Mt2 and above at fast_hot by the sense
devices on vcm (Mca2 and Mcb2).

========== ========================== ==========================
corner     sky130 window (V)          sg13g2 window (V)
========== ========================== ==========================
tt         0.94 to 1.38               1.44 to 2.12
slow_hot   0.96 to 1.14               1.50 to 2.16
fast_cold  0.92 to 1.50               1.38 to 2.06
slow_cold  0.96 to 1.22               1.46 to 2.26
fast_hot   0.92 to 1.18               1.38 to 1.94
========== ========================== ==========================

The same run sets vcm to the value of ``benches/KIT.param`` and prints the least
margin of every transistor over the three output states of the sweep. 1.06 V, near
the middle of the sky130 window, leaves at least 61 mV at every corner, and 1.7 V
leaves at least 167 mV on sg13g2.

========== ============================== ==============================
corner     sky130 at 1.06 V, least margin sg13g2 at 1.7 V, least margin
========== ============================== ==============================
tt         85.2 mV (M1a)                  223.6 mV (Mt2)
slow_hot   79.6 mV (Mpc)                  167.8 mV (Mt2)
fast_cold  82.0 mV (M1a)                  227.1 mV (M3a)
slow_cold  96.6 mV (Mt2)                  204.8 mV (M1a)
fast_hot   61.1 mV (M1a)                  191.9 mV (M2a)
========== ============================== ==============================

The window holds only at the bench's 5 uA of bias. The constant-gm bias of the OTA
raises its current at fast_hot, so the window is to be swept again once that bias
exists. ``studies/crossings`` runs the supply bench at the skewed corners sf and fs
as well, and finds every transistor saturated there too.

Testbenches
-----------

The six decks in ``benches/`` serve both kits and are listed as benches in
``signoff/sky130.toml`` and ``signoff/sg13g2.toml``. Each places plain_pair with vss
and vsub at ground, feeds vdd from the corner and pulls ibias from vdd into the ibias
pin, so that current is counted in the supply current. The per-kit values are in
``benches/sky130.param`` and ``benches/sg13g2.param``, which each configuration
includes under ``[spice]``.

======= ======= ======
kit     vcm     ibias
======= ======= ======
sky130  1.06 V  5 uA
sg13g2  1.7 V   5 uA
======= ======= ======

Each vcm comes from the window study above. signoff places the ``[spice]`` include
ahead of the deck, and the last ``.param`` wins, so no deck may define vcm or ibias
itself. The assembled deck of each run (``spec/BENCH/CORNER/run.sp`` in the run's
folder) shows the include, and the operating point reads vcm at 1.06 V on sky130 and
1.7 V on sg13g2.

``signoff sim`` empties its run folder on every call. The folder is
``build/signoff/KIT.sim.BENCH`` by default, with the names joined by ``+`` when
several benches are given, so a bench run corner by corner keeps only the decks of
the last corner. Every corner is therefore run in one call, with the corners listed
in ``--corner``::

    signoff sim -j 1 signoff/KIT.toml gm supply psrr integrator thd startup --schematic \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot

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
    transconductance to (i_outp - i_outn) / 2. The schematic is exactly symmetric,
    so the supply reaches the differential output only by rounding, at 3e-16 of gm
    or less, and the nominal figure means nothing. The deck holds the figure at a
    ceiling of 160 dB whenever the ratio is below 1e-8, and says so in its log. The
    mismatch samples, which lie between 69 and 121 dB on sky130 and between 76 and
    108 dB on sg13g2, are the real measure.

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
    kits. Only plain_pair is driven, so only thd_plain_pct is printed.

startup
    vcm and the ibias current ramp with vdd, so every node starts at zero. The
    transient ends 20 us after the ramp, where both figures are taken, and the deck
    runs it for the 1 us and the 100 us ramp in turn. The bias of plain_pair comes
    from outside, so the total supply current stands for the bias current. Its
    operating-point value is taken from an operating point with every source at its
    DC value. The 5 uA of the bench's own reference flows whatever the cell does, so
    a cell whose branches are dead reads about 0.1.

plain_pair has no replica, so the benches print no replica drain distance.

The gm figure was compared at tt with half the transconductance of one input
transistor at the operating point, which ngspice gives as @m[gm]. For a plain pair
the two should nearly agree. The run of ``studies/vcm_window/run`` of 2026-12-24
prints @m[gm] of M1a and M1b at each corner, with vcm and ibias from
``benches/KIT.param``, inputs and outputs at vcm and the model sections that signoff
loads for the transistors, which is the operating point of the gm bench. At tt
sky130 gives 140.61 uA/V, so 70.3 against the bench's 69.18 uA/V, and sg13g2 gives
85.46 uA/V, so 42.7 against 42.50 uA/V.

sky130
------

The figures were made on 2026-12-24 by the one call above on
``signoff/sky130.toml``, which ran the six benches at the five corners, on the
netlist that ``xschem/netlist sky130 plain_pair build/netlist/sky130/plain_pair.spice``
wrote from the schematic, with vcm at 1.06 V. The locked rows
bind feedforward_ota, so signoff judges none of them on plain_pair, and these
figures are for comparison only.

========== ============= ====== ====== ======= ========== ========= ========== ============
corner     thd_plain_pct gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv
========== ============= ====== ====== ======= ========== ========= ========== ============
tt         11.17         69.18  47.86  160     57.47      5.31      1.000      2.91
slow_hot   9.11          61.05  47.48  160     53.50      4.79      1.000      4.56
fast_cold  14.27         81.93  48.41  160     60.16      5.95      1.000      2.61
slow_cold  13.90         83.50  48.04  160     56.73      6.07      1.000      10.29
fast_hot   9.45          58.29  46.71  160     52.93      4.43      1.000      2.34
========== ============= ====== ====== ======= ========== ========= ========== ============

psrr_db is the ceiling at every corner. bias_ratio lies within 1e-4 of 1 for both
ramps at every corner, and vcm_error_mv is the same for both ramps to within 2 nV.

The same call drew 20 mismatch samples at every corner with signoff's fixed seeds.

========== ============== ============== ==============
corner     thd_plain_pct  gm_uav         psrr_db
========== ============== ============== ==============
tt         10.83 to 11.47 66.78 to 71.47 73.8 to 118.1
slow_hot   8.85 to 9.36   59.14 to 62.86 71.3 to 121.2
fast_cold  13.84 to 14.63 78.64 to 85.10 74.2 to 115.5
slow_cold  13.47 to 14.28 80.39 to 86.58 68.8 to 106.0
fast_hot   9.19 to 9.66   56.23 to 60.18 70.4 to 108.7
========== ============== ============== ==============

sg13g2
------

The figures were made on 2026-12-24 by the one call above on
``signoff/sg13g2.toml``, which ran the six benches at the five corners, on the
netlist that ``xschem/netlist sg13g2 plain_pair build/netlist/sg13g2/plain_pair.spice``
wrote from the schematic, with vcm at 1.7 V.

========== ============= ====== ====== ======= ========== ========= ========== ============
corner     thd_plain_pct gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv
========== ============= ====== ====== ======= ========== ========= ========== ============
tt         3.64          42.50  51.39  160     72.18      7.17      1.000      0.97
slow_hot   2.87          36.88  50.72  160     72.01      6.55      1.000      6.91
fast_cold  4.60          49.20  52.32  160     71.99      7.78      1.000      3.85
slow_cold  4.30          45.14  50.71  160     71.77      7.63      1.000      3.75
fast_hot   3.17          39.34  51.24  160     71.91      6.61      1.000      1.86
========== ============= ====== ====== ======= ========== ========= ========== ============

psrr_db is the ceiling at every corner. bias_ratio lies within 5e-6 of 1 for both
ramps at every corner, and vcm_error_mv is the same for both ramps to within 1 nV.
The same call drew 20 mismatch samples at every corner.

========== ============== ============== ==============
corner     thd_plain_pct  gm_uav         psrr_db
========== ============== ============== ==============
tt         3.46 to 3.87   40.93 to 44.18 77.3 to 103.9
slow_hot   2.74 to 3.03   35.67 to 38.16 78.1 to 107.7
fast_cold  4.35 to 4.92   47.15 to 51.42 75.9 to 101.2
slow_cold  4.07 to 4.60   43.27 to 47.13 76.3 to 100.8
fast_hot   3.03 to 3.35   38.03 to 40.75 78.2 to 106.8
========== ============== ============== ==============

Not measured yet
----------------

- thd_pct and margin_db, which need feedforward_ota in the THD bench.
- Every figure after extraction, since plain_pair has no layout.
