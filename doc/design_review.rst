Design review findings
======================

The tables below hold the findings of the reviews of the plan, as reported in
"Design review of the architecture", together with the test or run that covers
each finding and the state of that test now. The device batch and all five
primitives (diff_pair, current_mirror, guard_ring, resistor_string and mim_pair)
are built on sky130 and sg13g2. Their eight test cells on each kit pass DRC (the
kit's KLayout deck, and Magic's full rules on sky130) and LVS in
``signoff run signoff/KIT.toml``, which CI runs. feedforward_ota, with its
constant-gm bias and start-up, and plain_pair have schematics on both kits, and
ten benches shared by both kits measure them (gm, supply, psrr, integrator,
thd, startup, swing, replica, cmloop, and integrator_rc on the copy of the block
that is extracted with wire resistance). On both kits both blocks are laid out from the
primitives by ``dacprims.blocks``, and on sg13g2 the project's own rule script
finds both clean of LU.b and the wide-metal spacing rules. In the
``signoff run signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml`` of
2026-12-25, DRC, LVS and extraction pass on each kit for both blocks and the eight
test cells, every row of the specification other than the stretch rows is met on
the extracted netlist at the five corners and under 20 mismatch samples, and the
four faults of the specification and a fault of the replica common-mode loop are
caught after extraction (``doc/feedforward_ota.rst``). The project row
excess_phase_rc_mhz, the excess-phase limit on an extraction with wire resistance,
is met on both kits (L1), on sg13g2 since C*c gave way to resistor strings before the
error pairs' input gates. The stretch area row is missed on both kits, at 60611 um2
on sky130 and 74431 um2 on sg13g2 against 10000 um2. The studies of the
vcm window, the crossing corners, the resistor corners and C*c are run
(``studies/``). C*c is chosen on the extracted netlist of sky130 with wire resistance,
and the crossings are run on the schematics and the extracted
netlists of both kits.
Every part not built, every row not met and every open finding is a row in
``signoff/pending``, which CI prints, and so is the sg13g2 departure from the
rhigh that the requirements name.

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
     - The bench and ``dacprims.analysis.phase`` are built and run on
       feedforward_ota at every corner. After extraction on sky130 the DC gain
       reads 45.74 to 54.87 dB, and with C*c in place (R7) the excess phase
       reaches 1 degree at 16.34 MHz at worst (fast_cold,
       ``doc/feedforward_ota.rst``). After extraction on sg13g2 the DC gain
       reads 61.30 to 64.67 dB, and with its C*c of 12 by 12 um (R7) the
       excess phase reaches 1 degree at 11.06 MHz at worst (slow_hot).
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
     - Built on both kits. The replica common-mode loop senses ra and rb
       against vcm, and every bench prints the replica drains' distance from
       vcm as replica_cm_mv. In the benches of the sky130 signoff run after
       extraction it lies between -3.4 and +6.9 mV at the five corners, and
       ``thd_margin_db`` is 20.94 dB or more (fast_hot). In the benches of the
       sg13g2 signoff run after extraction the replica drains lie between
       -12.9 and +6.7 mV from vcm, and ``thd_margin_db`` is 24.71 dB or more
       (slow_hot).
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
     - The constant-gm bias is built into both blocks on both kits. After
       extraction on sky130 the supply bench reads 78.31 to 186.9 uA over the
       five corners, the highest at fast_hot, within the 230 uA budget. After
       extraction on sg13g2 it reads 105.2 to 179.6 uA, the highest at
       fast_hot.
       ``studies/crossings`` runs the supply bench at sf and fs at both
       temperatures and both supply ends, and at ss with low R at 85 degC and
       ff with high R at -40 degC. On sky130 ss with low R reaches 202.3 uA on
       the schematic and 200.6 uA after extraction, at 1.98 V, within the
       budget, and 240.4 and 238.7 uA with res_xhigh_po's temperature
       coefficient counted (own check, L6). On sg13g2 ss with low R reaches 187.3 uA on the
       schematic and after extraction, at 3.6 V, under the 230 uA budget.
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
     - ``studies/vcm_window`` sweeps feedforward_ota on both kits with the
       error pairs' common-mode swing, and the datasheet records the results.
       On sky130 MP5, which feeds the cascode-gate diode, lacks 39 and 70 mV at
       slow_hot and fast_hot, so no vcm keeps every transistor saturated at
       fast_hot. With MP5 left out the window of every corner is 1.06 to
       1.14 V, the study recommends 1.10 V and the benches hold 1.12 V. On
       sg13g2 vcm is 1.5 V, where the output common-mode sense devices on vcm
       (MS1B, MS2B) lack 6.3 and 120.3 mV at fast_cold and fast_hot. Both
       findings are listed in ``signoff/pending``
       (``dacprims:study:vcm_window``). On both kits each block lies in one
       guard ring, over one deep n-well on sky130 and over nBuLay on sg13g2,
       which isolates its p-well and takes the place of the dropped fallback.
       The guard_ring test cells pass DRC and LVS on both kits.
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
     - The gm bench runs on feedforward_ota. After extraction on sky130 it
       reads 33.42 to 45.73 uA/V at the five corners and 37.22 to 39.69 uA/V
       over 20 samples, with the library that signoff loads. The own check on
       the generic resistor model (D5) reads 30.34 to 49.61 uA/V on the
       schematic and 30.23 to 49.43 uA/V after extraction at the five corners,
       which leaves 0.23 uA/V at slow_cold and 0.57 uA/V at fast_hot, and
       misses the band at the crossings (L6). The datasheet gives
       both sets of figures. The resistor corner study finds that signoff's
       models give res_xhigh_po no temperature coefficient (second review, case
       2a, and D5 below).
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
     - The constant-gm bias of both blocks has its start-up (MU1 to MU3) on
       both kits, and the bench runs at every corner with both ramps. After
       extraction on sky130 startup_ratio is 1.000 at every corner and ramp,
       and startup_vcm_error_mv is 5.63 mV at most (fast_hot). After
       extraction on sg13g2 they read 1.000 and 15.47 mV at most (slow_cold).
       The fault start-up removed is caught by startup_ratio, at 3.5e-4 at most
       after extraction on sky130 and at 4.2e-4 to 1.0e-3 after extraction on
       sg13g2.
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
     - Run on the sky130 layout. Without C*c the extracted block shows a net
       lead and reaches 1 degree at 4.9 MHz. ``studies/cstar_sweep`` runs the
       integrator bench on both extractions with C*c units of 0 to 10 um a
       side, and C*c is an 8 by 8 um MiM unit from each of da and db to vss,
       which adds lag. After extraction the excess phase reaches 1 degree at
       16.34 MHz at worst (fast_cold), and at 19.68 MHz on "rc". It is far above one unit and
       needs no series units (D3). On sg13g2 the extracted block without C*c
       also shows a net lead and reaches 1 degree at 3.7 MHz. The sweep of its
       extracted netlist with C*c units of 0 to 16 um a side finds the least
       1 degree frequency highest at 12 um, so C*c is a 12 by 12 um cap_cmim
       unit from each of da and db to vss, which needs no series units either.
       After extraction the excess phase reaches 1 degree at 11.06 MHz at worst
       (slow_hot), about 1 MHz above the row's 10 MHz. A narrow peak of lead at
       fast_cold near 12 MHz, which C*c barely moves, holds that corner near
       11 MHz, and the lag of slow_hot bounds C*c from above.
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
     - The thd bench and ``dacprims.analysis.thd`` measure feedforward_ota
       beside plain_pair at every corner. ``thd_margin_floor_db`` is a project
       row of ``signoff/sky130.toml`` with a bound of 17.926 dB, the clean
       extracted design's worst-corner margin less 3 dB, and the final layout
       reads 20.94 dB at fast_hot. With one error pair mis-sized the extracted
       block reads 3.4 to 8.3 dB at the corners, and the fault is caught. In
       ``signoff/sg13g2.toml`` the row's bound is 21.713 dB, the clean extracted
       design's worst-corner margin (24.713 dB at slow_hot) less 3 dB. With one
       error pair mis-sized the extracted sg13g2 block reads 5.6 to 10.2 dB at
       the corners, and the fault is caught.
   * - R9
     - At the planned pair area, THD under mismatch sits close to its
       limit.
     - sky130 tt, 1.3/1 um pairs, offset difference of 7.4 mV (1 sigma),
       1 % THD near 2.5 sigma, 17 to 32 % chance that all 20 samples pass.
     - medium
     - Main and replica pairs get four times the gate area of the first
       estimate, at the W/L that D1 sets. The error pairs match the replica
       (D2).
     - ``thd_mismatch_pct`` with 20 fixed seeds.
     - The thd bench draws 20 mismatch samples at tt with signoff's fixed
       seeds. After extraction on sky130 ``thd_mismatch_pct`` reads 0.123 to
       0.213 % on feedforward_ota, and after extraction on sg13g2 it reads
       0.171 to 0.218 %. The diff_pair test cell is drawn at 2.6/2 um with 4
       units a side and passes DRC and LVS on both kits.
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
       kits. In the sky130 layout of feedforward_ota the replica R is one
       string of six interleaved units (ABBAAB) and the bias resistor another
       string of five, and block LVS passes with 122 devices and 8 ports. The
       sg13g2 layout draws the same two strings of rppd units, and block LVS
       passes there with 127 devices and 8 ports.
   * - R11
     - sg13g2 gm cannot stay in the band over corners.
     - fast_hot and slow_cold, R from 0.658 to 1.451 of its tt value, gm
       from 27.6 to 60.8 uA/V.
     - high
     - Superseded. R and the bias resistor on sg13g2 are rppd, whose corner
       spread is 1.246 (``studies/resistor_corners``). rhigh stays a
       primitive with its own test cells.
     - gm bench at all corners on sg13g2.
     - R and the bias resistor of feedforward_ota on sg13g2 are rppd units
       (w = 1 um, l = 16 um). On the schematic the gm bench reads 35.46 to
       43.53 uA/V at the five corners and 38.80 to 39.53 uA/V over 20 samples.
       After extraction it reads the same 35.46 to 43.53 uA/V at the five
       corners and 38.78 to 39.51 uA/V over 20 samples. The resistor corner
       study finds rppd within the band's 1.67 (second review, case 3). The
       departure from the rhigh that the requirements name is listed in
       ``signoff/pending``.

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
     - The swing bench is built, and the project rows ``swing_thd_pct`` and
       ``swing_cm_mv`` bind feedforward_ota at every corner. After extraction
       on sky130 they read 0.0665 % and 6.2 mV at most, and after extraction
       on sg13g2 0.303 % and 17.95 mV at most (slow_cold).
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
       with ``tool:``. The own run is ``dacprims.checks.gm_generic``, which CI
       runs on the sky130 schematic of feedforward_ota (``make gm-generic``)
       and on its extracted netlist (``make gm-generic-extracted``). At the
       five corners it reads gm of 30.34 to 49.61 uA/V and 30.23 to
       49.43 uA/V (D5 below).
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
       bias resistor of feedforward_ota on sg13g2 are rppd, and its schematic
       and its extracted netlist read 35.46 to 43.53 uA/V. resistor_string
       draws rppd, and its sg13g2 test cell passes DRC and LVS. The departure
       from the rhigh that the requirements name is listed in
       ``signoff/pending``.

Review before the core block
----------------------------

Before feedforward_ota was designed, the plan was reviewed again against the
plain_pair figures at every corner, and a feasibility probe of the core was run on
sky130 with ideal sources around kit devices. The findings are reported in
"Design review of the architecture", section "Second review, before the core
block", as D1 to D5 for the review and P1 to P4 for the probe. Every one of them
is tested on feedforward_ota or its bias, whose sky130 schematic now exists.

.. list-table:: Findings before the core block
   :header-rows: 1
   :widths: 5 18 20 7 20 15 15

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - State
   * - D1
     - The sky130 pair is sized for 1.8 times the g that the gm target
       allows.
     - tt, the input device of plain_pair (4 x 2.6/2 um at 9 uA) has a g of
       140.6 uA/V against the 77.4 uA/V that gm = 38.7 uA/V needs with
       g R = 1, so g R is 1.82 and gm falls near 13 uA/V.
     - high
     - The main, replica and error devices are sized for g near 77 uA/V at
       about 9.5 uA and 0.2 V of overdrive (probe point C, plain THD 3.1 %),
       with the same gate area. plain_pair is resized with them, as it is
       the margin reference.
     - gm bench and the g R design figure at every corner.
     - Done on sky130. The main, replica and error devices run at 9.5 uA and
       a g R near 1 at tt (4 units of 1.5/3.5 um a side, about the old gate
       area), and plain_pair was resized with them. g2 R reads 1.017 to
       1.115 and gm 33.5 to 45.8 uA/V over the corners in the run of
       ``doc/feedforward_ota.rst``.
       After extraction the sky130 signoff run reads g2 R of 1.019 to 1.116 and
       gm of 33.33 to 45.66 uA/V.
   * - D2
     - THD follows g3 R of the error pairs, which the plan made small and
       did not print.
     - The output is f(v)(1 - g3 R) + g3 v. With g2 R printed as 1.000 and
       gm at 38.7 uA/V, g3 = 0.9 g2 gives 1.84 % THD.
     - medium
     - The error pairs take the replica's W/L and current density from the
       same constant-gm mirror, and every bench prints g2 R and g3 R as
       design figures.
     - thd bench at every corner and under mismatch.
     - Done on sky130. The error devices have the replica's W/L at its
       current density from the same core, and every sky130 bench prints g2 R
       and the replica drains' distance from vcm. g3 R needs @m and is
       printed by the replica bench on the schematic, 0.979 to 1.023 over the
       corners (``doc/feedforward_ota.rst``).
       After extraction ``thd_pct`` reads 0.115 to 0.327 % at the five corners
       and ``thd_mismatch_pct`` 0.123 to 0.213 % over 20 samples.
   * - D3
     - Series C*c units are shorted by the resistor that holds their middle
       node.
     - Two 9.52 fF units in series whose middle is held by one 12.9 kOhm
       unit couple 0.15 % of the intended 4.76 fF at 1 MHz, while each end
       still loads its node with 9.52 fF.
     - medium
     - No hold resistor. A value below one unit is made by tying the unit
       to the midpoint tap of R drawn as two series units, which halves its
       effect on the replica node.
     - integrator bench on the extracted netlist.
     - Run on the sky130 layout. The extracted block without C*c shows a net
       lead and reaches 1 degree at 4.9 MHz. ``studies/cstar_sweep`` chose C*c
       on the extracted netlists as an 8 by 8 um MiM unit from each of da and
       db to vss. That is far above one unit and goes to vss, so neither series
       units, a hold resistor nor the midpoint tap is used. After extraction
       the excess phase reaches 1 degree at 16.34 MHz at worst (fast_cold).
   * - D4
     - The vcm sweep leaves out the error pairs' input swing.
     - The two gates of each error pair move together by 0.1 V, so its tail
       node falls 0.1 V at each trough. With the window's lower bound at
       0.96 V (slow_hot, slow_cold), an error tail built like the main one
       has no margin at vcm 1.06 V, and with the larger Vgs of D1 the window
       closes.
     - high
     - The vcm sweep runs with the 0.1 V common-mode swing on the error
       pairs. The error tails are low-Vdsat devices, and the replica CMFB
       and the cascode-gate feed are given room at 1.62 V.
     - vcm window study of feedforward_ota at the four extreme corners.
     - Run on both kits. ``studies/vcm_window`` sweeps feedforward_ota with the
       error pairs' common-mode swing. On sky130 the error tails bound the
       window below and keep 46 mV at fast_hot at vcm 1.12 V. Above, MP5, which
       feeds the cascode-gate diode, leaves saturation at slow_hot and
       fast_hot, so no vcm keeps every transistor saturated at fast_hot. With
       MP5 left out the window is 1.06 to 1.14 V, and the study recommends
       1.10 V. On sg13g2 the error tails keep 306.9 mV or more at vcm 1.5 V,
       and the output common-mode sense devices on vcm bound the window above.
       Listed in ``signoff/pending``.
   * - D5
     - No simulation shows the full res_xhigh_po spread.
     - Magic emits res_xhigh_po_0p69, whose model in the kit's
       libs.tech/ngspice library is the __base model (spread 1.294, 5 % low
       at tt), and the combined library that signoff loads drops the
       temperature coefficient (spread 1.353). The generic model's 1.624 is
       simulated nowhere, so gm centred at 38.7 uA/V reads 35.4 to
       45.9 uA/V where the generic model gives 30.4 to 49.3 uA/V.
     - medium
     - The project's own gm check maps every res_xhigh_po instance to the
       generic model of libs.tech/ngspice at its drawn w and l, and is
       checked on one unit against 1.275 and 0.785 of tt.
     - Own gm check at the five corners, on the schematic and extracted.
     - Done. ``dacprims.checks.gm_generic`` runs in CI and reads 30.34 to
       49.61 uA/V on the schematic (``make gm-generic``), with one unit at
       1.270 and 0.785 of tt, and 30.23 to 49.43 uA/V on the extracted netlist
       (``make gm-generic-extracted``), at the five corners. The extracted
       figures are 0.11 to 0.18 uA/V lower because the extracted res_xhigh_po units are 1.34 um
       long against 1.335 um on the schematic (``doc/feedforward_ota.rst``).
   * - P1
     - g R must track to a few percent over the corners, which a fixed or
       1/R^2 bias does not give.
     - A probe at 0.2 V of overdrive gives 0.038 % THD at tt, with the null
       at g R near 1.01 to 1.02, and plain THD times abs(1 - g R) within
       +10 and -31 % beyond 5 % of error. At ss and -40 degC, g R moves to
       1.19 with fixed tails (0.81 % THD) and to 1.16 with tails scaled as
       1/R^2 (1.04 %).
     - high
     - The constant-gm core runs its devices at the pairs' current density
       and inversion level, with its resistor of the same device and unit
       as R, so that g R is set by a resistor ratio. g R and g3 R stay
       within 5 % of their tt values at every corner and crossing.
     - g R design figures at every corner and crossing, ``thd_pct``.
     - Done on sky130 at the locked corners. The core's devices are the
       pair's length at 1.7 um against 1.5 um of width, and its resistor is
       five units of R's unit, so g3 R stays within -1.0 and +2.7 % of tt.
       ``studies/thd_null`` finds the null between g3 R of 0.983 and 1.020,
       and the schematic sits at 1.002.
       ``studies/crossings`` runs the crossings on the schematics and the
       extracted netlists of both kits. At the two crossings of passives
       against transistors g3 R moves by up to +13.0 % after extraction on
       sg13g2 (run of 2026-12-25, without the replica loop's fold), as on its
       schematic, beyond the 5 % target, listed in ``signoff/pending``. On
       sky130 it stays within 2.8 % of tt at every crossing after extraction.
       THD stays at or below 0.509 % after extraction on sky130 (C*c of 8 um)
       and 0.725 % after extraction on sg13g2 at every crossing.
   * - P2
     - The tail nodes sit at 0.2 to 0.27 V at 1.1 V of input common mode.
     - A probe at 0.2 V of overdrive, with nfet_01v8 thresholds of 0.65 to
       0.73 V under body effect.
     - medium
     - The tails are low-Vdsat devices, and the vcm study prints their
       saturation margin.
     - vcm window study.
     - The error tails are 4 units of 8/2 um each. At vcm 1.12 V they keep
       46 mV at their common-mode trough at fast_hot and 73.5 mV or more
       elsewhere (``studies/vcm_window``).
   * - P3
     - At 1.62 V the stack leaves a window of about 100 mV, and the replica
       loop cannot drive its PMOS source from an NMOS sense pair directly.
     - A probe with 2.8/2 um input, replica and error devices at 9.5 uA
       (g of 77.6 uA/V), 40/1 and 20/1 tails, 20/1 cascodes and 40/2 PMOS
       sources keeps 50 mV on every device for vcm from 1.10 to 1.20 V at
       all five corners. The window is bounded below by the error tail at
       its trough and above by the PMOS source at vcm + 0.1 V and the
       replica source, so a vcm of 1.06 V lies below it at slow_hot and
       slow_cold. The gate of the replica source sits 121 to 177 mV below
       what an NMOS sense pair can reach at the 1.62 V corners.
     - high
     - vcm is taken near 1.14 to 1.16 V from the OTA's own window study.
       The replica loop drives the PMOS gate through a folded output or an
       NMOS mirror. A lower input overdrive (0.13 V) widens the window to
       about 320 mV at the cost of plain-pair THD, and is the fallback.
     - vcm window study of feedforward_ota, startup and swing benches at
       the 1.62 V corners.
     - vcm is 1.12 V on sky130. The replica loop folds its sense current into
       an NMOS diode and mirrors it into the PMOS source's diode, and the
       startup and swing benches pass at every corner on the schematic and
       after extraction. MP5 leaves saturation at 1.62 V and 85 degC, as listed
       under D4.
   * - P4
     - A beta-multiplier core does not hold g R within 5 % on sky130.
     - A probe with the core at the input device's current density and the
       generic res_xhigh_po with its temperature coefficient gives g R of
       0.93 to 1.05 of tt for K = 4 (0.928 to 1.035 for K = 2), low at
       fast_hot, where the core current rises 1.8 times. A larger K, long
       mirrors or a lifted core source made it worse. On sg13g2 K = 4 holds
       0.971 to 1.032 and a cascoded core 0.987 to 1.011. A
       replica-transconductor loop held 0.2 % on both kits with an ideal
       error amplifier.
     - medium
     - On sky130 either a replica loop that sets g R directly, with its
       error amplifier's offset well below the replica's DC input, or a
       beta multiplier with its spread printed, where THD stays near plain
       THD times 0.07 (about 0.3 % at 0.2 V of overdrive). On sg13g2 the
       beta multiplier, cascoded where room allows.
     - g2 R and g3 R design figures at every corner, ``thd_pct`` and
       ``thd_mismatch_pct``.
     - sky130 uses a beta multiplier (K of 4.5) with its spread printed. g3 R
       holds -2.1 to +2.4 % and g2 R -5.4 to +3.7 % of tt at the locked
       corners, and THD stays at 0.11 % or less on the schematic, 21 dB or more
       below plain_pair. After extraction ``thd_pct`` is 0.327 % at most, with
       20.94 dB or more of margin, and ``thd_mismatch_pct`` 0.213 % at most.
       The replica loop was not needed. sg13g2 uses a beta multiplier with K of
       3.5, uncascoded, where g3 R reads 0.971 to 1.017 against 0.989 at tt and
       THD stays at 0.21 % or less on the schematic
       (``doc/feedforward_ota.rst``). After extraction on sg13g2 ``thd_pct`` is
       0.269 % at most, with 24.71 dB or more of margin, and
       ``thd_mismatch_pct`` 0.218 % at most.

Third review, before the comparator, the block area and the tuning resistor
---------------------------------------------------------------------------

The plan's sections on hardening the core block, the comparator, the block area and
the next release were reviewed again, and the findings are reported in "Design review
of the architecture", section "Third review, before the comparator, the block area and
the tuning resistor", as E1 to E4. None of the parts they bear on is built, so each is
open and stands in ``signoff/pending`` with the part it belongs to.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 5 18 20 7 20 15 15

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - State
   * - E1
     - Tuning switches on a node at vcm do not conduct on sky130, and their
       lag breaks the 1 degree budget.
     - A transmission gate of 4/0.15 um NMOS and PMOS at a tap reads
       3.0 kOhm at tt and 15.0 kOhm at slow_cold at 1.12 V. At slow_cold and
       10 MHz the tap-to-bus path lags 2.45 degrees with 40 fF of gate load,
       and 4.3 to 5.2 degrees with 19 off switches on the bus.
     - high
     - No tuning switch sits on a vcm node of sky130. The scheme is chosen
       by a study at slow_cold and fast_cold before any layout, among
       low-threshold PMOS taps in a two-level tree, segments shorted at a
       node with full gate drive, and slices of the transconductor enabled
       under their tails. sg13g2 may keep the tap scheme.
     - Integrator bench on the extracted, tuned block at every code at
       slow_cold and fast_cold, with each selected switch's on-resistance
       printed.
     - Open. The tuning resistor is not built and its scheme is not chosen,
       as the row ``dacprims:cell:tuning_resistor`` of ``signoff/pending``
       says.
   * - E2
     - The comparator preamplifier with PMOS diode loads has no headroom on
       sky130.
     - NMOS input 10/1 um at 5 uA, gate at 1.12 V, slow_cold at 1.62 V.
       With a 20/4 um diode the drain sits at 0.298 V over a 0.285 V tail,
       so the input device is in triode and the gain is 0.77.
     - high
     - The preamplifier loads are resistors from resistor_string, with the
       outputs near vdd - 0.3 V at slow_cold, and the second stage is an
       NMOS pair on them with a PMOS mirror load.
     - Operating point at slow_cold, slow_hot and fast_hot at low supply and
       at the crossings, every device at least 50 mV above Vdsat, and the
       delay bench at the five corners.
     - Open. The comparator is not built (``dacprims:cell:comparator``).
   * - E3
     - The OTA's input capacitance is most of the smaller filter
       capacitors.
     - One main-pair unit reads 52.3 fF on sg13g2 and 29.5 fF on sky130 at
       10 MHz, so each input carries 470 and 266 fF, and the 0.707 pF
       capacitor of the filter at 40 uA/V would be 66 % gate capacitance on
       sg13g2.
     - medium
     - The filter is sized from the extracted input and output capacitances
       at every corner, with MiM at least half of each node, or from two
       OTAs side by side with doubled capacitors where that fails on sg13g2.
     - AC of the extracted filter at the five corners with the searched
       code.
     - Open. The filter is not built (``dacprims:cell:filter``).
   * - E4
     - The comparator offset is budgeted exactly at the limit.
     - A sigma of 1.67 mV is 5 mV / 3. With 20 fixed samples the sample
       sigma exceeds the true one with a probability near 0.44, and its 90th
       percentile is 1.197 times the true value.
     - medium
     - Design for a sigma of at most 1.39 mV, which costs 1.44 times the
       input pair's gate area, carried into the delay and kickback estimates.
     - A 200-sample run at tt outside CI with 3 sigma at most 4.2 mV, beside
       the 20-sample row.
     - Open. The comparator is not built (``dacprims:cell:comparator``).

Findings on the landed feedforward_ota
--------------------------------------

Measurements on the block as it first signed off on both kits raised the cases below,
L1 to L6. The figures of the state column are from the runs named there.

.. list-table:: Findings on the landed feedforward_ota
   :header-rows: 1
   :widths: 5 18 20 7 20 15 15

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - The excess-phase row rests on an extraction with wiring capacitance only.
     - With "rc" extraction the least 1 degree frequency was 11.09 MHz on sky130
       (17.9 with "c") and 10.98 MHz on sg13g2, both at fast_cold, against a limit
       of 10 MHz.
     - high
     - A second view of the block, feedforward_ota_rc, is extracted with "rc",
       and the project row excess_phase_rc_mhz (at least 10 MHz) runs the
       integrator on it at the five corners beside the locked row. C*c is chosen
       again on "rc" with ``studies/cstar_sweep/run --bench integrator_rc``.
     - Bench integrator_rc and row excess_phase_rc_mhz on both kits.
     - Done. In the signoff runs of 2026-12-25 sky130 reads 19.68 MHz at least
       (slow_cold) with C*c chosen on both extractions at 8 um, and the locked
       row 16.34 MHz. On sg13g2 no C*c met both rows (8.65 MHz at best on "rc" with
       12.5 um); after three recorded attempts the block feeds the error pairs'
       input gates through two rppd units a side and has no C*c, and reads
       12.24 MHz (fast_cold) on "rc" and 16.05 MHz (slow_hot) on "c". The fault
       error_gate_bypassed reads 3.13 to 5.18 MHz.
   * - L2
     - The replica common-mode loop of sg13g2 peaked near 10 MHz, which was the
       narrow lead near 12 MHz that the C*c sweep had left untraced.
     - With a common-mode current into both outputs, (ra + rb)/2 peaked +11.2 dB
       at 9.1 MHz (tt) and +12.8 dB at 10 MHz (fast_hot); sky130 at most 0.7 dB.
     - high
     - On sg13g2 the sense pairs drain straight into the replica source's diode,
       without the fold, and the loop capacitor stays. The cause is written in
       ``doc/feedforward_ota.rst``.
     - Bench cmloop and row cmloop_peak_db (at most 3 dB) on the extracted block
       at the five corners, the peak reader's test against the hand-computed
       peak of a series RLC (``tests/test_analysis_peak.py``), and the faults
       replica_loop_folded (sg13g2) and loop_capacitor_deleted (sky130).
     - Done. In the signoff runs of 2026-12-25 the peak is 0.72 to 1.84 dB on
       sky130 and 0.002 to 0.13 dB on sg13g2. replica_loop_folded reads 16.6 to
       23.8 dB, and loop_capacitor_deleted 5.7 to 14.7 dB, over 3 dB at every
       corner.
   * - L3
     - Free-output operating points depended on luck.
     - On sky130 the integrator on "rc" at tt stopped on an ngspice error, 9 of 20
       mismatch samples failed to converge without nodesets, and one sample beyond
       CI's 20 settled with rc at 2.87 V, above the supply, and read gm 111.5 uA/V
       and psrr 25.5 dB.
     - high
     - Every bench sets nodesets on rc, ra and rb (and on free outputs), writes its
       operating point, and its post runs ``dacprims.analysis.rails`` first, which
       fails the run when a node lies more than 0.1 V outside the rails or the
       file is missing or unreadable.
     - ``tests/test_analysis_rails.py``, with a divider case past each rail, a
       real sg13g2 operating point, and empty and garbled files; the rails check
       in the post of every bench of both configurations.
     - Done. Every bench of both configurations runs the check. 100 samples at tt
       on the extracted netlists (``signoff sim ... gm psrr thd --samples 100``,
       outside CI, 2026-12-25) all converged within the rails. sky130 read
       thd_pct 0.133 to 0.409 %, gm_uav 37.17 to 40.37 and psrr_db 40.96 to
       70.49 dB, sg13g2 (with the error gate strings) 0.163 to 0.254 %, 38.64 to
       39.70 and 49.62 to 56.96 dB.
   * - L4
     - Nothing required the two halves of a matched pair to be equal.
     - C2B drawn at 12 um beside C2A at 9 um passed every check, while psrr_db at
       slow_hot fell from 54.65 to 40.49 dB and 7 of 20 mismatch samples at
       slow_hot fell below 40 dB.
     - high
     - The build refuses instances named alike but for A and B whose model or
       parameters differ, and a half without its other half.
     - ``tests/test_build_refusals.py`` (test_sky130_matched_halves_differ with the
       C2B case, and cases of M3, RB1 and a lone C2A) and
       test_halves_of_the_schematics_compared in ``tests/test_blocks.py``.
     - Done. The C2B case and the other cases are refused with the names of both
       halves.
   * - L5
     - Mismatch rows ran only at tt.
     - The C2B case of L4 shows that a mismatch-sensitive figure can hold at tt
       and fail at slow_hot.
     - medium
     - Project rows psrr_mismatch_corners_db and thd_mismatch_corners_pct hold the
       locked limits under 20 mismatch samples at slow_hot and fast_cold, where
       the extreme processes and temperatures meet.
     - The two rows in ``signoff/sky130.toml`` and ``signoff/sg13g2.toml``.
     - Done. In the signoff runs of 2026-12-25 psrr_db under mismatch reads at
       least 43.00 dB on sky130 and 50.23 dB on sg13g2, and thd_pct at most
       0.481 % and 0.410 %, both at fast_cold.
   * - L6
     - sky130 crossings were judged without res_xhigh_po's temperature coefficient.
     - ss, low R, 85 degC: 295.1 uA. ff, high R, -40 degC: 29.06 uA/V.
     - high
     - Own crossing rows, wider core and error devices.
     - ``make gm-generic``
     - Supply 238.7 uA. gm 29.70 uA/V, listed.
