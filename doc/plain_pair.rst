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
corner, and it has no bias pin. The core is a beta multiplier of
nine nfet_01v8 units against two, with five res_xhigh_po units from its source node
rs to vss, and its PMOS mirror feeds the tail reference, the common-mode diode and the
cascode-gate diode. The main pair is that of the OTA, four units a side of nfet_01v8
at W = 1.5 um and L = 3.5 um, with the OTA's cascodes, PMOS output sources and
common-mode loop.

On sg13g2, plain_pair keeps its earlier sizes and takes its bias from outside. A
current sunk by the ibias pin sets an NMOS diode that feeds the fixed tail, the
common-mode sense tails and a PMOS reference for the output sources.

The schematic (``xschem/KIT/plain_pair.sch``) is the only source of the device sizes.
The cell has no layout yet, so every figure below is of the schematic.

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
ibias       in        sg13g2 only, bias current of 5 uA, sunk from vdd
=========== ========= ======================================================

Operating point
---------------

On sky130, vcm is 1.12 V, the value chosen for feedforward_ota, and plain_pair shares
it. The operating-point deck of ``studies/plain_pair_sky130/run`` holds the inputs at
vcm and the outputs at vcm and at outp = vcm +- 0.1 V (outn opposite), and prints the
magnitude of vds less vdsat of every transistor except the start-up devices, which
rest in triode or off once the core runs. Its run of 2026-12-24 reads vcm at 1.12 V at
every corner. Every transistor is saturated at tt, fast_cold and slow_cold. At
slow_hot and fast_hot, both at 1.62 V, XMP5 is not. It is the PMOS that feeds the
cascode-gate diode, and the cascode gate sits near 1.52 V, which leaves about 0.1 V
across it. Every other transistor keeps at least 116 mV at slow_hot and 94 mV at
fast_hot, the least being a sense device on vcm (XMS1B, XMS2B). At 1.12 V, therefore,
not every transistor of plain_pair is saturated at the bench's corners.

========== ================ ========================= =========
corner     XMP5 (mV)        others, least (mV)        vcasc (V)
========== ================ ========================= =========
tt         157.4            162.4 (XMN3A1)            1.516
slow_hot   -39.2            115.9 (XMS1B)             1.521
fast_cold  437.6            179.4 (XMN3A1)            1.433
slow_cold  126.2            191.6 (XMN3A1)            1.403
fast_hot   -70.2            93.6 (XMS1B)              1.523
========== ================ ========================= =========

The margins are the least over the three output states, and vcasc is taken with the
outputs at vcm.

On sg13g2, vcm was chosen from ``studies/vcm_window/run``, which sweeps it in 20 mV
steps at the five locked corners with the outputs held at vcm and at +-0.1 V
differential, and reports where every transistor keeps the magnitude of vds above its
saturation voltage. At each end of a corner's window it names the transistors that
leave saturation at the next step outside. The figures below are those of its run of
2026-12-24. The window that serves every corner is 1.50 to 1.94 V. It is bounded below
at slow_hot by the common-mode part of the tail (Mt2) and above at fast_hot by the
sense devices on vcm (Mca2 and Mcb2).

========== ==========================
corner     sg13g2 window (V)
========== ==========================
tt         1.44 to 2.12
slow_hot   1.50 to 2.16
fast_cold  1.38 to 2.06
slow_cold  1.46 to 2.26
fast_hot   1.38 to 1.94
========== ==========================

The same run sets vcm to the value of ``benches/sg13g2.param`` and prints the least
margin of every transistor over the three output states of the sweep. 1.7 V leaves at
least 167 mV.

========== ==============================
corner     sg13g2 at 1.7 V, least margin
========== ==============================
tt         223.6 mV (Mt2)
slow_hot   167.8 mV (Mt2)
fast_cold  227.1 mV (M3a)
slow_cold  204.8 mV (M1a)
fast_hot   191.9 mV (M2a)
========== ==============================

The sg13g2 window holds at the bench's 5 uA of bias. ``studies/crossings`` runs the
supply bench at the skewed corners sf and fs as well, and finds every transistor of
the sg13g2 cell saturated there too.

Testbenches
-----------

The benches are listed in ``signoff/sky130.toml`` and ``signoff/sg13g2.toml``. On
sg13g2 the six decks in ``benches/`` place plain_pair with vss and vsub at ground,
feed vdd from the corner and pull ibias from vdd into the ibias pin, so that current
is counted in the supply current. On sky130 the decks in ``benches/sky130/`` place
feedforward_ota with vss and vsub at ground and vdd from the corner, and the THD
bench drives plain_pair beside it from the same sources.
``studies/plain_pair_sky130/run`` derives plain_pair copies of the gm, supply, psrr,
integrator, startup and swing decks, with plain_pair in place of the OTA and the
lines that read the replica left out. It runs them with ``signoff sim`` on a
configuration of its own that holds plain_pair alone and includes the locked sky130
limits, so that signoff assembles them as it does the decks of the OTA. The per-kit
values are in ``benches/sky130.param`` and ``benches/sg13g2.param``, which each
configuration includes under ``[spice]``.

======= ======= ======
kit     vcm     ibias
======= ======= ======
sky130  1.12 V  none
sg13g2  1.7 V   5 uA
======= ======= ======

The sg13g2 vcm comes from the window study above, and the sky130 vcm is that of
feedforward_ota. signoff places the ``[spice]`` include ahead of the deck, and the
last ``.param`` wins, so no deck may define vcm or ibias itself. The assembled deck of
each run (``spec/BENCH/CORNER/run.sp`` in the run's folder) shows the include, and the
operating point reads vcm at 1.12 V on sky130 and 1.7 V on sg13g2.

``signoff sim`` empties its run folder on every call. The folder is
``build/signoff/KIT.sim.BENCH`` by default, with the names joined by ``+`` when
several benches are given, so a bench run corner by corner keeps only the decks of
the last corner. Every corner is therefore run in one call, with the corners listed
in ``--corner``, as in the call that made the sg13g2 figures::

    signoff sim -j 1 signoff/sg13g2.toml gm supply psrr integrator thd startup --schematic \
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
    transconductance to (i_outp - i_outn) / 2. The schematic is exactly symmetric, so
    the supply reaches the differential output only by rounding (at 3e-16 of gm or
    less on sg13g2), and the nominal figure means nothing. The deck holds the figure
    at a ceiling of 160 dB whenever the ratio is below 1e-8, and says so in its log.
    The mismatch samples, which lie between 73 and 109 dB on sky130 at tt and between
    76 and 108 dB on sg13g2, are the real measure.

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
    kits. On sg13g2 only plain_pair is driven, so only thd_plain_pct is printed. On
    sky130 feedforward_ota is driven beside it, and ``dacprims.analysis.margin``
    prints thd_pct, thd_plain_pct and margin_db.

startup
    vcm ramps with vdd, so every node starts at zero. The transient ends 20 us after
    the ramp, where both figures are taken, and the deck runs it for the 1 us and the
    100 us ramp in turn. The operating-point value of bias_ratio is taken from an
    operating point with every source at its DC value. On sky130 bias_ratio is v(rs),
    the top of the bias resistor of the constant-gm core, over its operating-point
    value, so a dead core reads near 0. On sg13g2 the ibias current ramps with vdd as
    well, and the bias of plain_pair comes from outside, so the total supply current
    stands for the bias current. The 5 uA of the bench's own reference flows whatever
    the cell does, so a cell whose branches are dead reads about 0.1.

swing
    sky130 only. The outputs are free with 1 pF and the inputs of a second block on
    each, and the loop of the integrator bench closes around the cell. The drive is
    set from the AC gain at 1 MHz for 0.4 Vpp of v_od. swing_thd_pct is the THD of
    v(outp) - v(outn) over the last 2 of 5 periods, read by ``dacprims.analysis.thd``,
    and swing_cm_mv is the largest departure of the output common mode from vcm over
    those periods. In the copy for plain_pair the second block is a plain_pair.

plain_pair has no replica, so its benches print no replica drain distance and no
g2 R.

The gm figure was compared with half the transconductance of one side of the input
pair at the operating point of the gm bench, from @m[gm] of the input devices. For a
plain pair the two should nearly agree. On sky130 the operating-point deck of
``studies/plain_pair_sky130/run`` prints four times @m[gm] of XM1A1 over 2, with the
inputs and outputs at vcm. Its run of 2026-12-24 gives 42.48 uA/V at tt against the
bench's 42.28 uA/V, and lies 0.5 to 0.6 % above the bench at every corner. On sg13g2
the run of ``studies/vcm_window/run`` of 2026-12-24 prints @m[gm] of M1a and M1b at
each corner, with vcm and ibias from ``benches/sg13g2.param``, inputs and outputs at
vcm and the model sections that signoff loads for the transistors, which is the
operating point of the gm bench. At tt it gives 85.46 uA/V, so 42.7 against the
bench's 42.50 uA/V.

sky130
------

The figures of plain_pair alone were made on 2026-12-24 by
``studies/plain_pair_sky130/run``, which made these two calls on the netlist that
``make netlists`` wrote from the schematic (``build/netlist/sky130/plain_pair.spice``),
with vcm at 1.12 V::

    signoff sim build/studies/plain_pair_sky130/plain_pair_sky130.toml gm supply psrr \
        integrator startup swing operating --schematic \
        --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 2 \
        --out build/studies/plain_pair_sky130/corners
    signoff sim build/studies/plain_pair_sky130/plain_pair_sky130.toml gm psrr \
        --schematic --corner tt --samples 20 -j 2 \
        --out build/studies/plain_pair_sky130/samples

thd_plain_pct is that of the OTA's THD bench, from the call of 2026-12-24 that ran the
sky130 benches on feedforward_ota::

    signoff sim signoff/sky130.toml gm supply psrr integrator thd startup swing replica \
        --schematic --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0 -j 4 \
        --out build/sim_all

The locked rows bind feedforward_ota, so signoff judges none of them on plain_pair,
and these figures are for comparison only.

========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
corner     thd_plain_pct gm_uav idd_ua psrr_db dc_gain_db f1deg_mhz bias_ratio vcm_error_mv swing_thd_pct swing_cm_mv
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========
tt         3.074         42.28  67.37  160     58.47      3.65      1.000      15.22        0.052         16.62
slow_hot   2.409         36.57  64.71  160     53.89      3.19      1.000      15.83        0.045         17.08
fast_cold  4.686         50.87  68.77  160     61.77      4.16      1.000      14.68        0.061         16.62
slow_cold  7.444         37.97  42.32  160     58.43      2.96      1.000      11.45        0.117         14.23
fast_hot   1.255         47.07  103.85 160     51.46      4.30      1.000      19.61        0.032         20.64
========== ============= ====== ====== ======= ========== ========= ========== ============ ============= ===========

psrr_db is the ceiling at every corner. bias_ratio lies within 5e-6 of 1 for both
ramps at every corner, and vcm_error_mv is the same for both ramps to within 4 nV.
The swing bench drove v_od to between 0.3997 and 0.4000 Vpp over the measured periods
at every corner.

The second call drew 20 mismatch samples at tt with signoff's fixed seeds.

========== ============== ==============
corner     gm_uav         psrr_db
========== ============== ==============
tt         40.49 to 43.89 73.2 to 108.7
========== ============== ==============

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

- thd_pct and margin_db on sg13g2, which need feedforward_ota in the THD bench.
- On sky130, thd_plain_pct under mismatch, and the mismatch samples of gm_uav and
  psrr_db at corners other than tt.
- Every figure after extraction, since plain_pair has no layout.
