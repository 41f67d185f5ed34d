Design review findings
======================

The table below holds the findings of the review of the plan, as reported in
"Design review of the architecture", together with the test or run that covers
each finding and the state of that test now. So far the device batch and all
five primitives (diff_pair, current_mirror, guard_ring, resistor_string and
mim_pair) are built on sky130 and sg13g2. Their eight test cells on each kit
pass DRC (the kit's KLayout deck, and Magic's full rules on sky130) and LVS in
``signoff run signoff/KIT.toml``, which CI runs. Each part not built yet is a
row in ``signoff/pending``, which CI prints. The analysis code and the six
benches are built and run on the plain_pair schematic on both kits. Not built
yet are feedforward_ota, the layout of plain_pair, the faults and the vcm
window of the OTA.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 18 20 7 20 15 15

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - State
   * - R1
     - The excess-phase row counted the lead caused by finite DC gain, so
       uncascoded outputs read 1 MHz.
     - tt, 1 pF per output, L = 1 um, r_out of 0.28 MOhm (sky130) and
       0.38 MOhm (sg13g2), 24 to 30 dB of DC gain, 23 to 37 degrees of lead
       at 1 MHz.
     - high
     - Excess phase is taken against the integrator's own dominant pole. A
       new binding row ``dc_gain_db`` requires at least 40 dB. Each output
       has an NMOS cascode and long-channel PMOS sources.
     - integrator bench (``benches/integrator.sp``) at every corner, on
       the schematic and after extraction.
     - The bench and ``dacprims.analysis.phase`` are built. On the
       cascoded plain_pair schematic it reads 52 to 60 dB of DC gain on
       sky130 and 72 dB on sg13g2 at every corner (``doc/plain_pair.rst``).
       The OTA is not built yet, listed in ``signoff/pending``.
   * - R2
     - Nothing set the DC level of the replica drains, so the error pairs
       could sit far from balance.
     - tt, vcm 1.30 V, replica drains at 1.65 V, error pair currents of
       0.9 and 23.1 uA, THD margin 3.7 dB while gm still passes.
     - high
     - A second common-mode loop holds the replica drains at vcm. The error
       pair on inp takes the drain of the replica device driven by inn.
     - Replica drain distance from vcm printed by every bench,
       ``thd_margin_db``.
     - Not yet built. Listed in ``signoff/pending``.
   * - R3
     - The constant-gm bias draws its highest current at fast_hot, which the
       budget did not allow for.
     - sg13g2 fast_hot, bias at 2.24 times its tt current, 140 uA becomes
       313 to 354 uA against the 250 uA limit.
     - high
     - The budget is set at the worst corner (230 uA). Pairs run near 9 uA a
       device in moderate inversion, the CMFB takes a fixed fraction of the
       bias and the core runs near 5 uA.
     - supply bench at all five corners, crossing run of ss with low R at
       85 degC.
     - Not yet built. The supply bench and the crossing study
       (``dacprims:study:crossings``) are listed in ``signoff/pending``.
   * - R4
     - On sky130 the input common-mode window closes at slow_hot and
       fast_hot.
     - ss, 85 degC, 1.62 V, input Vgs of 1.04 to 1.08 V, window of -0.02 to
       -0.13 V. The planned vcm of 1.1 V was below even the tt bound of
       1.14 V.
     - high
     - vcm is chosen from DC sweeps at slow_hot, fast_hot, slow_cold and
       fast_cold with 0.1 V of swing. The CMFB acts on the NMOS tails. The
       body-to-source fallback is dropped, as it needs one deep n-well island
       a pair, 6.3 um apart.
     - vcm window sweep before layout, recorded in the block's datasheet.
     - The sweep has not been run and is listed in ``signoff/pending``
       (``dacprims:study:vcm_window``). The guard_ring primitive is built and
       gives one isolated p-well per group, which takes the place of the
       dropped fallback. Its test cells pass DRC and LVS on both kits.
   * - R5
     - With R set for 40 uA/V, sky130 gm leaves the band at fast_hot.
     - fast_hot, R at 0.785 of its tt value, gm 50.9 uA/V against the upper
       limit of 50 uA/V.
     - high
     - gm at tt is centred at 38.7 uA/V with R from its simulated tt value.
       A series section with positive temperature coefficient may be added.
       sky130 gm is listed as a known risk.
     - gm bench at all corners. The datasheet gives gm for the generic and
       the fixed-width resistor models.
     - Not yet built. Listed in ``signoff/pending``. The resistor corner
       study finds that signoff's models give res_xhigh_po no temperature
       coefficient (second review, case 2a).
   * - R6
     - No bench started the circuit from zero, so a bias that never starts
       would pass every row.
     - Any corner, beta multiplier without start-up, vdd ramped in 10 us,
       bias current of 0.12 nA after 30 us.
     - high
     - A start-up bench with the binding rows ``startup_ratio`` and
       ``startup_vcm_error_mv``, and a fault that removes the start-up
       device.
     - startup bench (``benches/startup.sp``) at every corner with 1 us and
       100 us ramps, fault start-up removed.
     - The bench is built and runs on plain_pair, whose bias comes from the
       bench, so its supply current stands in for the bias current. The
       constant-gm bias, its start-up and the fault are not built yet,
       listed in ``signoff/pending``.
   * - R7
     - C*c only adds lead in this topology, and a single sky130 MiM unit
       already fails the 10 MHz row.
     - tt, C*c of 9.5 fF a side (one 2 x 2 um unit) gives f1deg of 6.6 MHz,
       and 35 fF gives 2.8 MHz.
     - high
     - C*c is a trim for the lag left after extraction and may be zero. Its
       connection follows the sign of the extracted excess phase. Each
       replica node carries 15 fF in all, and values below one unit use two
       MiM units in series.
     - integrator bench on the extracted netlist, swept over C*c.
     - Not yet built. Listed in ``signoff/pending``.
   * - R8
     - The locked margin row barely reacts to a mis-sized error pair, and in
       moderate inversion it does not react at all.
     - W x 4 on one error pair gives a margin of 10.5 dB against 10 dB at
       slow_cold. With nfet 4/1 to 16/1 the margin stays at 14 to 16 dB at
       every corner.
     - medium
     - The project's own row ``thd_margin_floor_db``, set once at the clean
       design's worst-corner margin less 3 dB and never lowered. The fault
       run prints the margin at every corner.
     - The thd bench (``benches/thd.sp``) and the fault one error pair
       mis-sized.
     - The thd bench and ``dacprims.analysis.thd`` are built and measure
       plain_pair at every corner. The OTA, the row thd_margin_floor_db and
       the fault are not built yet, listed in ``signoff/pending``.
   * - R9
     - At the planned pair area, THD under mismatch sits close to its
       limit.
     - sky130 tt, 1.3/1 um pairs, offset difference of 7.4 mV (1 sigma),
       1 % THD near 2.5 sigma, 17 to 32 % chance that all 20 samples pass.
     - medium
     - Main and replica pairs get four times the gate area at the same W/L
       (2.6/2 um). The error pairs stay small.
     - ``thd_mismatch_pct`` with 20 fixed seeds.
     - ``thd_mismatch_pct`` has not been run, and the thd bench is listed in
       ``signoff/pending``. The diff_pair test cell is drawn at 2.6/2 um with
       4 units a side and passes DRC and LVS on both kits.
   * - R10
     - A single series resistor string cannot hold both the replica R and
       the bias resistor.
     - Block LVS, with the bias node joined to a replica node.
     - low
     - resistor_string gets an independent-unit mode with interleaved units
       and a dummy at each end.
     - The resistor_string test cell in signoff, block LVS.
     - The independent-unit mode is built, and its test cell
       resistor_array (three resistors of two units each, ABCCBA, a dummy at
       each end, every terminal brought out) passes DRC and LVS on both
       kits. Block LVS waits for feedforward_ota, listed in
       ``signoff/pending``.
   * - R11
     - sg13g2 gm cannot stay in the band over corners.
     - fast_hot and slow_cold, R from 0.658 to 1.451 of its tt value, gm
       from 27.6 to 60.8 uA/V.
     - high
     - None in this release. The row stays binding and is listed with its
       best figure and three recorded attempts. The switched tuning resistor
       of the next release is meant to close it.
     - gm bench at all corners on sg13g2, pending row with the attempts.
     - Not yet built, as the OTA and the gm bench do not exist. Listed in
       ``signoff/pending``. The resistor corner study finds rppd within the
       band's 1.67 (second review, case 3), so the row is no longer
       expected out of reach.

Second review of the plan
-------------------------

A second review of the plan raised the cases below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 18 26 20 14 16

   * - Case
     - Finding
     - Failing case
     - Answer in the plan
     - Covered by
     - State
   * - 1
     - No bench lets the outputs swing, so a block that fails at filter
       signal levels passes. The thd, gm and psrr benches clamp the outputs
       at vcm, the integrator bench is small-signal and the startup bench
       has no signal.
     - In a Gm-C filter each output drives the next OTA's input, so at
       0.4 Vpp differential each output moves 100 mV either side of vcm. A
       CMFB sense pair at 70 mV overdrive steers fully near 99 mV, which
       removes the common-mode loop gain at the signal peaks. On sky130 at
       1.62 V a PMOS source can leave saturation on the upper peak.
     - A project row on a transient bench whose unclamped outputs swing
       0.4 Vpp differential into 1 pF or a second OTA. It gates output THD
       and output common-mode deviation at every corner after extraction.
     - Transient bench with unclamped outputs, as the project row
       ``dacprims:row:output_swing``.
     - Not yet built, as no OTA and no bench exist. Listed in
       ``signoff/pending`` as a project row. Nothing has been simulated for
       it yet.
   * - 2
     - The sky130 gm row could pass on a resistor model that has no sheet
       corner, because the plan does not say which res_xhigh_po model the
       signed-off netlist uses.
     - A fixed-width R centred at 44 uA/V would move only with temperature,
       to about 40 and 48 uA/V, while the real sheet spread takes fast_hot
       to 56 uA/V.
     - Use the generic model for R and the bias resistor, with a drawn
       width that extracts as it, and fail the build on a fixed-width model.
     - The resistor corner study in ``studies/resistor_corners``.
     - Run, and wrong as raised for the models that signoff loads. There
       each fixed-width name calls the generic model at its own width, so
       both give the same R at every corner (0.849 to 1.149 of tt). The
       case holds only for the kit's other ngspice library. Magic's
       generators emit only fixed-width names, so the build keeps them. The
       run found a larger fault, entered as case 2a.
   * - 2a
     - In the model library that signoff loads, res_xhigh_po has no
       temperature coefficient, so the sky130 gm row would be judged
       without the temperature part of R's spread.
     - slow_hot and slow_cold differ by 0.07 % in R. The spread between the
       corners is 1.353 against 1.624 in the kit's other ngspice library,
       whose figures the plan's centring uses. ngspice applies no tc1 or
       tc2 to a resistor whose value is an expression, and the model's body
       resistor is one.
     - Found by the study, not raised by the review. Until signoff
       simulates the temperature part, an own run of the gm bench on the
       kit's other ngspice library must stand beside the signed-off row.
     - ``studies/resistor_corners/run``, its tempco deck.
     - Open. Listed in ``signoff/pending`` as a row whose reason starts
       with ``tool:``. The own run is not written yet, as the gm bench does
       not exist.
   * - 3
     - The sg13g2 gm row was given up because the plan forces rhigh, whose
       spread cannot fit the band, while rppd may.
     - rhigh spans 0.658 to 1.451 of tt between fast_hot and slow_cold, a
       ratio of 2.2 against the 1.67 that 30 to 50 uA/V allows.
     - Simulate rppd at every corner before sizing, use it for R and the
       bias resistor on sg13g2, and drop the rule that rhigh carries most of
       R.
     - The resistor corner study in ``studies/resistor_corners``.
     - Run, and the case holds. rppd spreads 1.246 from its largest to its
       smallest corner (slow_hot against fast_cold), leaving about 14 % for
       every other gm error, while rhigh spreads 2.205. A 12.9 kOhm rppd
       unit at 1 um takes 50 squares and a 1.40 x 51.12 um cell. R and the
       bias resistor on sg13g2 are to be rppd. resistor_string draws rppd,
       and its sg13g2 test cell passes DRC and LVS. The OTA is not built
       yet. Listed in
       ``signoff/pending``.
