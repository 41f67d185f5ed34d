Theory
======

The feedforward OTA rests on the analysis in Sections 2 and 3 of "Phase compensation
scheme for feedforward linearized CMOS operational transconductance amplifier".
``dacprims.analysis.theory`` recomputes it: the transfer characteristic, transconductance
and THD of a plain differential pair and of the three-block feedforward circuit of the
reference's Figure 3, and the poles and zeros of the integrator of its Figure 8. The
curves are compared with the reference and with the simulated cells on sky130, and are
never gated on. Two measurements that ngspice does not print directly,
``dacprims.analysis.thd`` and ``dacprims.analysis.phase``, are described at the end.

Transfer characteristic
-----------------------

With the square-law model, a pair of tail current ISS gives equation (3) of the
reference::

    iG(x) = 2 ISS x sqrt(1 - x^2)        for |x| <= sqrt(2)/2
    x = vIN / (2 (VGS - VT))

At |x| = sqrt(2)/2 one device carries all of ISS, iG reaches ISS and its slope reaches 0,
so beyond it iG is held at ISS with the sign of x. The series of equation (4) is::

    iG(x) = 2 ISS (x - x^3/2 - x^5/8 - x^7/16 - 5 x^9/128 ...)

In Figure 3, G1 drives the output, G2 drives R = 1/g1 to give vR = iG(vIN)/g1, and G3
adds iG(vIN - vR) to the output. Equation (7) keeps every term of that sum. The theory
module evaluates it in closed form by putting the saturated characteristic (3) in place
of each series, so nothing is truncated. With currents in units of 2 ISS, so that
g1 = 1, and f the pair's characteristic::

    iOUT(x) = f(x) + f(x - f(x))  =  x - d(d(x)),    d(x) = x - f(x)

The output error is the pair's own error applied to the pair's error. Its leading term
is -x^9/16, against -x^3/2 for the plain pair. Once the main pair saturates at
x = sqrt(2)/2, G3 alone carries the rest of the swing, and the output saturates at
2 ISS when x - 1/2 reaches sqrt(2)/2, at x = 1/2 + sqrt(2)/2.

======================= =========================================================
function                result
======================= =========================================================
``transfer(x, c)``      iOUT / (2 ISS), for c = ``"pair"`` or ``"feedforward"``
``transconductance``    diOUT/dx over g1, from the derivatives in closed form
``thd(a, c)``           THD in percent over harmonics 2 to 9 for a sine of peak x = a
``coefficients(n)``     the coefficients of x to x^n in equation (4)
======================= =========================================================

The THD is taken over harmonics 2 to 9, as the THD bench takes it. Taking harmonics up
to 199 instead changes either curve by less than 0.1 % of its value up to x = 1.5.

.. figure:: theory/thd.png

   THD against peak amplitude, as the reference's Figure 4. The dotted lines are the
   saturation points that the reference states and the dots are the recomputed ones.
   Made by ``python3 doc/theory_plots.py`` on 2026-12-24.

.. figure:: theory/transfer.png

   Transfer characteristic, as the reference's Figure 5. Same run.

.. figure:: theory/transconductance.png

   Transconductance, as the reference's Figure 6. Same run.

The reference gives its Figures 4 to 6 as curves without values. The points that it
states in words are the two saturation points, and the recomputed curves meet both.

======================================== ============= ==============================
figure                                   reference     recomputed
======================================== ============= ==============================
saturation, plain pair                   x near 0.7    sqrt(2)/2 = 0.707
saturation, linearized                   x near 1.2    1/2 + sqrt(2)/2 = 1.207
THD as a fraction at small x, plain pair               x^2/8 (1 + 11 x^2/16)
THD as a fraction at small x, linearized               0.0224 x^8
THD at x = 0.3, plain and linearized                   1.20 % and 1.6e-4 %
THD at x = 0.5, plain and linearized                   3.78 % and 0.011 %
THD at x = 0.7, plain and linearized                   9.38 % and 0.21 %
THD at x = 1.0, plain and linearized                   20.2 % and 2.48 %
======================================== ============= ==============================

Transconductance is normalised to g1, the slope of the pair's output current in the
reference's single-ended form. The block's gm, (i_outp - i_outn) / (2 v_id), is g1/2 for
a plain pair.

Both cells were simulated on sky130 at tt by ``studies/thd_amplitude/run`` on
2026-12-25, with the THD bench's method at differential input amplitudes from 0.05 to
0.6 Vpp. The script writes ``doc/theory/thd_amplitude_sky130.csv``. The peak
differential input is half the amplitude in Vpp, so x = Vpp / (4 (VGS - VT)). VGS - VT
is taken as vgs - vth of XM1A1 at the operating point, which is 211.1 mV in plain_pair
and 210.2 mV in feedforward_ota. The figure converts with the first, and 0.6 Vpp is
then x = 0.71, just beyond the plain pair's saturation point at sqrt(2)/2. The figures
are those of the run at commit c5a881b.

.. figure:: theory/thd_sky130.png

   THD of i_outp - i_outn against the differential input amplitude on sky130 at tt,
   beside equation (3) for the plain pair and the linearized circuit. The top axis gives
   x. Made by ``python3 doc/theory_plots.py`` on 2026-12-25 from the table of
   ``studies/thd_amplitude/run``.

plain_pair follows equation (3) to within 5 % up to 0.5 Vpp. It lies 1.8 % above the
curve at 0.05 Vpp, 5.0 % above it at 0.4 Vpp and 7.1 % below it at 0.6 Vpp, beyond
the saturation point. feedforward_ota does not follow the x^8 law of the linearized
circuit. Its THD is set by the third harmonic and grows about as the square of the
amplitude, 34.2 to 34.7 dB below plain_pair up to 0.3 Vpp and 33.7 dB below it at
0.6 Vpp, so the cell leaves about 1/51 of the main pair's third-order term where the
theory, with g R = 1 and square-law devices, cancels all of it. The cell therefore lies
far above the theory curve at small amplitude (0.0143 % against 2.3e-5 % at 0.2 Vpp)
and crosses it between 0.5 and 0.6 Vpp (0.188 % against 0.24 % at 0.6 Vpp). The theory
columns below are equation (3) for the plain pair and for the linearized circuit at
the same x.

=========== ======= ================ ============ ===================== ============
input (Vpp) x       plain_pair (%)   theory (%)   feedforward_ota (%)   theory (%)
=========== ======= ================ ============ ===================== ============
0.05        0.059   0.0447           0.0439       0.000868              3.4e-10
0.1         0.118   0.181            0.177        0.00349               8.8e-8
0.2         0.237   0.753            0.730        0.0143                2.3e-5
0.3         0.355   1.81             1.73         0.0334                6.3e-4
0.4         0.474   3.49             3.32         0.0618                0.0069
0.5         0.592   5.94             5.81         0.102                 0.046
0.6         0.711   9.13             9.83         0.188                 0.24
=========== ======= ================ ============ ===================== ============

Integrator
----------

Figure 8 of the reference loads the three-block circuit with CL. Every transconductor
has g1 and go, Ci at its inputs, Co at its output and Cc from input to output. C*c is
G3's Cc from the replica node to the output, kept apart because the compensation
capacitor is added in parallel with it. The node values are::

    g' = g1 + go     g'' = 2 go     C1 = Co + Cc + Ci     C2 = 2 Co + Cc

and the transfer function is equation (9)::

    H(s) = H0 (1 + s/wz1) (1 + s/wz2) / ((1 + s/wp1) (1 + s/wp2))

with, for g1 >> go, equations (10) and (11)::

    H0  = g1 / (2 go)
    wz1 = g1 / Cc
    wz2 = g1 / (2 C1 + 3 C*c)
    wp1 = 2 go / (CL + C2 + 2 C*c)
    wp2 = g1 / (C1 + C*c (CL + C2 - C1) / (CL + C2 + 2 C*c))

and, for CL much larger than the other capacitances, equation (12)::

    wp1 = 2 go / CL
    wp2 = g1 / (C1 + C*c)

``integrator(g1, go, ci, co, cc, cc_star, cl)`` returns H0, the zeros and poles of (10)
and (11) and the poles of (12) in rad/s. Its ``response(f)`` evaluates (9), and its
``excess_phase(f)`` is the phase beyond the dominant pole as the integrator bench
defines it. For Cc much smaller than C1 the order is wp1 < wz2 < wp2 << wz1, and wz2
lies a factor 2 to 3 below wp2, so the doublet is a lead that grows with C*c.

A nodal analysis of Figure 8, with each Cc on its transconductor's inverting input, so
that only G3's Cc (C*c) is driven and the Cc of G1 and G2 go to ground, gives C1 and C2
as above. Its poles agree with (11) and its zero with wz2 to within a few times go/g1,
and the tests check both. That model has no finite zero at g1/Cc, so wz1 is taken from
the reference as printed. It lies far above the band of interest in any case.

Measurements
------------

Both measurements read a table that ngspice 45 writes with ``wrdata`` after
``set wr_singlescale`` and ``set wr_vecnames``. The first line names the scale
(``time`` or ``frequency``) and then the vectors. A complex vector takes two columns of
the same name, real part first. Every value is written as ``% .8e`` followed by a
space, a name is padded to 15 characters, and every line, the header included, begins
with a space::

     frequency       h               h
     1.00000000e+03  9.99960511e+01 -6.28493719e-01

Columns written as ``real(h)`` and ``imag(h)`` are accepted for ``h`` as well. A table
without the header or with the scale repeated is refused with the setting that it
lacks, and so is a missing or empty file, a line with the wrong number of values or a
value not in ngspice's form, and a last line without its newline.

The benches run them from the repository root::

    python -m dacprims.analysis.thd FILE --column NAME --frequency HZ --periods N [--label thd_pct]
    python -m dacprims.analysis.phase FILE --column NAME

The first prints ``thd_pct = value`` (or the given label), and the second prints
``dc_gain_db = value`` and ``f1deg_mhz = value``. A refused input exits with status 2
and a message on stderr. In Python it raises ``AnalysisError``, a ``DacprimsError``.

``thd`` takes the last N whole periods of the named column, resamples them at 1024
points a period by linear interpolation and gives the THD in percent over harmonics 2 to
9. The run must be at least N periods long, and the settling periods must come before
them.

``phase`` takes the plateau as the largest gain of the table and fp1 as the first
frequency above it where the gain has fallen 3.01 dB, interpolated in dB over log
frequency. dc_gain_db is the plateau's gain, so the gain that the bench's DC feedback
loses at the lowest points does not count. The phase is unwrapped, and its low-frequency
value is taken as the multiple of 180 degrees nearest the plateau's phase plus
atan(f/fp1), so an inverted table reads the same. The excess phase is the phase plus
atan(f/fp1). f1deg_mhz is the first frequency at or above 1 MHz where the excess phase
reaches 1 degree either way, interpolated linearly in frequency. If none lies below
1 GHz it prints 1000 and says so on stderr. A table that starts above 1 MHz, or ends
below 1 GHz without a crossing, is refused. The table is expected at 100 points a
decade, from well below fp1.

Each measurement is compared at one point with a second method.

====== ============================================================================= ============
figure second method                                                                 state
====== ============================================================================= ============
THD    ngspice ``fourier`` on the same run of a behavioural nonlinearity              done
       (``tests/cases/analysis/fourier.sp``, 2.90126 % from ngspice, 2.9013 %), and a
       synthetic waveform of known harmonics on an uneven time grid
f1deg  an integrator with one extra pole fp2, where f1deg = fp2 tan(1 degree)         done
       (``tests/cases/analysis/integrator.sp``, fp2 = 500 MHz, 8.7275 MHz)
gm     1/(2R) from the extracted resistor value                                       not yet done,
                                                                                     the OTA is not
                                                                                     built
====== ============================================================================= ============

The tests are ``tests/test_analysis_*.py``. Only the ``fourier`` comparison runs
ngspice, and it fails when ngspice is not on the path.

Reconstructed text
------------------

The project's copy of the reference is text extracted from a PDF, and these equations
were rebuilt where fraction bars, subscripts and relation signs were lost.

- In (3) the normalised input reads "x = vIN2(VGS - VT)". It is vIN / (2 (VGS - VT)),
  the only form for which iG reaches ISS at |x| = sqrt(2)/2 under the square law. The
  limit has lost its relation sign and is <=.
- In (4) the fractions were flattened into "1 2 x3", "1 8 x5" and so on. The
  coefficients 1, -1/2, -1/8, -1/16, -5/128 are those of x sqrt(1 - x^2), and the tests
  check ``coefficients`` against them.
- In (6) and (7) "g-1 1" is g1^-1.
- In (10) to (12) C*c lost its star and subscript. The relation signs lost between g1
  and go, wp2 and wz1, and Cc and C1 are read as g1 >> go, wp2 << wz1 and Cc << C1.
  The denominators of (11) were checked against the nodal analysis above.
