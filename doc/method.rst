Method
======

Tank equations
--------------

The resonator is the one of the thesis on continuous-time bandpass sigma-delta
modulators, section 4.2.2 (Design of the Gm-LC resonators). An input pair of
transconductance Gm drives a tank made of the spiral L with its series loss
Rs, the capacitance C across the outputs and a negative conductance Gneg.
L, Rs, C, Gm and Gneg are differential (line to line) values throughout. The
two halves of the spiral in series make L, and Gm is the line-to-line current
for one volt of differential input.

slotank.equations holds the transfer functions as rational functions in s,
whose poles and zeros can be read and which can be evaluated at any
frequency.

========  ==============================================================  ============
equation  tank                                                            function
========  ==============================================================  ============
4.1       ideal L and C                                                   ``ideal``
4.2       series loss Rs, with its low-pass term RsGm/(LC)                ``lossy``
4.3       Gneg added, peak at sqrt((1 - Gneg Rs)/(LC))                    ``enhanced``
4.5       equation 4.3 times the high-pass RcorCcor s/(1 + RcorCcor s)    ``corrected``
4.6       RcorCcor = L/Rs, with Rs at DC                                  ``correction``
4.7       equation 4.3 with the tuning capacitance added to C             ``tuned``
========  ==============================================================  ============

The Q of a tank is read from its resonant pole pair as the pole magnitude
over twice its damping. It is signed, so a tank whose poles lie in the right
half-plane has a negative Q. A conductance across the tank besides the spiral,
such as the output conductance of the input pair or the loss of the bank,
enters equation 4.3 as a reduction of Gneg.

Two printed equations differ from the ones used. The bracket of equation 4.5
reads Gm L/(Rs Gneg) s + 1, where the numerator of equation 4.3 gives
L/Rs s + 1. Only the second is cancelled by the high-pass of equation 4.6, so
it is used. Equation 4.7 drops the factor 1 - Gneg Rs from its constant term.
It is kept, so that equation 4.7 with no tuning capacitance is equation 4.3.

Solving for f0 and Q
--------------------

``slotank solve`` takes the target f0 and Q, the spiral's L, Rs at f0 and Rs
at DC, Gm, and optionally the conductance and the capacitance already across
the tank. The options override the values of a spec file's [block] and
[tank] tables. Rs is frequency dependent, so the f0 and Q solution uses Rs at
f0 and the RcorCcor product uses Rs at DC, where the low-pass term acts.

Gneg is solved first, because it moves the peak (equation 4.3). With the net
conductance x = Gneg - Gp, equating the damping to w0/Q and the constant term
to w0 squared gives

.. math::

   x = \frac{R_s/L - \omega_0/Q}{\omega_0^2 L + (R_s/L - \omega_0/Q) R_s},
   \qquad C = \frac{1 - x R_s}{\omega_0^2 L}.

The capacitance to add is C less the capacitance already across the tank.
The predicted f0, Q and gain at f0 are read back from equation 4.5 with Rs at
f0 and RcorCcor from Rs at DC. The low-frequency rejection is the gain at f0
over the gain at 10 MHz, where Rs at DC is used. It is printed with and
without the high-pass.

A target that the tank cannot meet is refused with a message and a non-zero
exit.

=================================================  ============================================
target                                             reason
=================================================  ============================================
Q at or below the tank's own Q at f0               no enhancement is needed, Gneg would be negative or zero
infinite Q                                         Gneg would equal the tank loss, which makes an oscillator
f0 that needs less C than is already there         no positive C reaches it
a missing, zero, negative or non-finite value      the equations have no meaning for it
=================================================  ============================================

For the planned tank of tank2g4 (2.44 nH, 2.83 ohm at f0, 1.89 ohm at DC,
Gm 7.4 mS and 0.82 mS across the tank) the solver gives Gneg 1.82 mS, C
1.797 pF and RcorCcor 1.29 ns, from ``slotank solve specs/tank2g4.toml``.

Comparison with ngspice
-----------------------

``make check-solver`` renders an ideal differential tank into an ngspice deck
for each case. Each spiral half is L/2 in series with Rs/2 to vdd, C lies
across the outputs, and Gm and Gneg are voltage-controlled current sources.
The high-pass, when present, is Ccor and Rcor on each side of the input. The
deck runs .ac over 0.5 to 1.5 times f0 at 10001 points and at 10 MHz, and the
peak, the -3 dB points and the rejection are read from its output. The test
holds f0 within 0.5 %, Q within 2 %, the gain at f0 within 0.1 dB and the
rejection within 1 dB of the solver's.

The tank2g4 case is solved for 2.40 GHz and Q of 25 with L 2.4 nH, Rs 2.9 ohm
and Gm 7.4 mS. The Res157 case is solved for its own f0 and Q with its
values from Table 4.2, and the solver returns the table's Gneg of 7.8 mS and C
of 5 pF. The figures below come from the same decks, run once for this page.

=========  =========  ==============  ==========  ==========  ===========  =================
case       high-pass  f0 ngspice GHz  f0 solver   Q ngspice   Q solver     rejection ngspice, solver dB
=========  =========  ==============  ==========  ==========  ===========  =================
tank2g4    no         2.39999         2.40000     25.000      25.000       49.90, 49.90
tank2g4    yes        2.40000         2.40000     25.000      25.000       75.56, 75.56
Res157     no         0.75023         0.75028     21.428      21.430       35.65, 35.65
Res157     yes        0.75028         0.75028     21.430      21.430       64.12, 64.12
=========  =========  ==============  ==========  ==========  ===========  =================

Without the high-pass the low-pass term of equation 4.3 returns, and the
rejection at 10 MHz falls by 26 dB at the tank2g4 point and by 28 dB for
Res157.

Table 4.2
---------

``slotank table42`` reads the copy of Table 4.2 in tests/fixtures and prints
each of the four resonators. Every C, L and Rs entry of the table is printed
as two equal halves, and the tool reads it as the sum of the two, which is
stated in its output. With that reading the natural frequency of Res157 from
equation 4.3 is the document's 750 MHz. The inductor Q, wL/Rs at 750 MHz, is
judged against the stated range of 2 to 4. The resonator's own f0 is printed
beside the document's 750 MHz and is not judged.

The lines below are printed by ``make study``, which CI runs.

.. code-block:: text

   resonator  Gm mS  Gneg mS  C pF  L nH  Rs ohm  inductor Q wL/Rs at 750 MHz  Q 2 to 4  f0 MHz  thesis f0 MHz  enhanced Q
   Res157         3      7.8     5     8   14.24                        2.647  PASS       750.3            750       21.43
   Res152       3.2      8.3   5.3     8   14.24                        2.647  PASS       725.8            750       21.31
   Res162       2.8      7.4  4.74     8   14.24                        2.647  PASS       773.0            750       22.20
   Resplat      3.2      4.1   5.3     8   14.24                        2.647  PASS       750.0            750        4.68

Res152 and Res162 lie 3 % below and above 750 MHz. Resplat has an enhanced Q
of 4.7 against about 21 for the other three.
