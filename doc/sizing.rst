Sizing
======

Every transistor of tank2g4 is sized by gm/ID from operating-point sweeps that
slotank runs itself. ``slotank size specs/tank2g4.toml`` reads the plan in the
spec's [sizing] table, the corners of signoff/tank2g4.limits.toml and the
spiral of the spiral synthesis, prints the sizes and the figures of every
check, and writes the sized view to build/size/cells/tank2g4_sizes.toml. The
committed copy, cells/tank2g4_sizes.toml, is what ``make build`` renders the
netlists and layouts from, and sign-off holds it equal to the one built in CI.
``slotank design`` copies the new view into cells/. The command exits with 1
and names the corner and figure of every check that misses.

Circuit
-------

Every device is an sg13_lv_nmos of 2 um fingers, the finger width of the
sweeps, so that the sized devices have the edges of the swept one.

=========================  ==========================================================
device                     function
=========================  ==========================================================
input pair                 drains on outp and outn, gates behind Ccor, tail mirror
negative-gm pair           cross-coupled on outp and outn, tail from the qcode DAC
mirror reference           diode fed by the ibias port, gate line of every mirror
input pair tail            mirror of the reference into the input pair's sources
qcode base leg             mirror leg that is always on
qcode0 to qcode7 legs      binary mirror legs of 1 to 128 unit fingers
qcode0 to qcode7 switches  NMOS in series with each leg, gate on the qcode port
common-mode replica        diode between two rppd resistors from vdd to vss
Ccor, Rcor                 cap_cmim in series with each gate, rppd from each gate to
                           the common-mode voltage
=========================  ==========================================================

The common-mode voltage of the input gates is the drain of the replica, which
sits one rppd drop above vss and one replica gate voltage above that. The
replica runs at the current density of the input devices, so the input pair's
tail node lands near the drop across the lower resistor and follows the input
devices' threshold over the corners. The branch draws about 20 uA from vdd.
The benches drive inp and inn at the voltage that the sized view gives for
their corner (vcm in the [vcm] table).

A qcode leg of n fingers carries n times the reference current over the
reference's finger count. The switch of a leg has one finger for every eight
mirror fingers, at least one, so that no switch drops more than a few tens of
millivolts. Code 0 is the base leg alone.

The codes fcode and qcode are static codes that a foreground calibration finds
on each die at its operating temperature and supply. It sets fcode first, for
the peak nearest 2.40 GHz, and then qcode, for the Q nearest 25 among the codes
that leave the tank stable. Nothing in the core tracks temperature. The
negative-gm tail is a fixed multiple of the reference current, while the loss
of the spiral and the bank and the gm of the pair move with temperature, so the
calibration must be repeated whenever the die temperature moves. Codes held
from a calibration at another temperature leave Q outside the specification's
window of 20 to 30, and codes found at ss_hot and held at -40 C on the same die
make the tank oscillate.

Characterisation
----------------

slotank.gmid sweeps one device of ten fingers of 2 um at each length (0.13,
0.26, 0.5 and 1 um) and each corner of the limits file, with the corner's
process library of cornerMOSlv.lib and its temperature. One .dc run of a
length covers VGS from 0 to 1.35 V in steps of 10 mV against VDS from 0 to
1.35 V in steps of 25 mV, repeated for VSB from 0 to 1 V in steps of 0.1 V.
At every point it saves ids, gm, gds, gmb, cgg, cgs, cgd, the overlap
capacitances cgsol and cgdol, the drain junction capacitance cjd, cdd, the
drain thermal noise density sid and vth, all from the PSP operating point.
The total gate capacitance is cgg plus both overlaps, because the model's cgg
is intrinsic only. An .ac of the swept device at 0.6 V and 0.6 V gives
24.98 fF from the gate, equal to cgg + cgsol + cgdol.

The runs of a corner go to build/gmid/runs/, one folder a run, one thread a
run, with the runs shared over the cores and the kit's .spiceinit copied into
each folder. The table of a corner is stored in build/gmid/VERSION/KEY.npz,
where VERSION is a hash of the kit's MOS model files and KEY names the corner
with a hash of its process, temperature and the sweep. A changed kit or corner
gives a new file, and the old one is not read. A failed run, a missing model
file, an unreadable line or a short sweep stops the sweep with the run folder
named, and no table is written for that corner. The three corners take about
30 s on 8 cores. ``slotank characterise`` runs the sweeps alone and prints
gm/ID at three current densities.

Lookups interpolate linearly between grid points, in the logarithm for ids, gm
and sid, which grow exponentially below threshold. A direct .op of every sized
device at the bias its lookup assumed gives ids and gm within 0.3 % at the
three corners (tests/test_sizing_devices.py).

Steps
-----

1. The input pair is sized at gm/ID 14.5 at tt, with 1 mA a device and the
   tail node at 0.35 V. Its fingers are a multiple of eight, so that it fills
   two mirrored rows of ABBA units.
2. The common-mode generator takes a replica of two fingers and the two
   resistors that put the tail node at 0.35 V with 20 uA at tt. Its common-mode
   voltage and current at each corner come from an .op of the generator.
3. Ccor is 10 times the largest gate capacitance with Miller over the corners,
   rounded up to 0.1 pF. The Miller gain is that of one side at the target Q.
   Rcor follows from RcorCcor = L/Rs(DC) with L and Rs(DC) of the spiral at tt.
4. The bank's switch and plates are sized for its span and Q, as the Bank
   page describes.
5. The negative-gm pair is sized so that it runs at gm/ID 15 at the trim of
   ss_hot with spiral_lscale 0.95, the highest current any corner needs. Its
   fingers are a multiple of eight, so that it fills two mirrored rows of ABBA
   units.
6. The qcode range is set from the tables at every corner and both
   spiral_lscale values. The reference's finger count is the largest, and the
   base leg the largest, for which the top code gives at least 1.2 times the
   Gneg needed with the wiring allowance and code 0 at most 0.8 times the Gneg
   needed without it. The mirrors' own errors are then settled on the checks.
   The mirrors are 1 um long, the longest swept length.
7. The bank's fixed capacitor puts the resonance at code 0 at 2.75 GHz at tt.

Tank conductance
----------------

The Gneg needed at a corner is the one that gives Q of 25 at f0 through the
tank equations (the Method page, section Tank equations), with the bank
retuned to f0. The tank conductance without Gneg counts these parts.

===================  ===================================================================
part                 value
===================  ===================================================================
spiral               series loss of the winding from the spiral model at the corner
substrate            the spiral model's oxide and substrate network
wiring               0.5 ohm in series with the LC loop, the plan's wiring allowance
input pair           half the drain conductance of an input device, and the loss that
                     Cgd feeds back through the gate network of Ccor and Rcor
negative-gm pair     half the drain conductance of a device at the trimmed current
bank                 the conductance of the bank at its highest code at the corner, from
                     the bank model of the Bank page
===================  ===================================================================

The bank's loss is largest at its highest code, where every switch is on, and
that figure is counted at every corner so that the reach holds wherever the
trim puts fcode.

Checks
------

The reach and floor are checked at every corner and at spiral_lscale 0.95 and
1.05, the reach with the wiring allowance and the floor without it, so that
each bound is taken where it is hardest to meet. The step is checked at every
corner, at both spiral_lscale values and with and without the wiring
allowance. Each code's current comes from the mirror legs with their switches
into the tail node that the pair's current sets, at the corner's reference of
50 uA times ibias_scale.

==============================  ===================================================  ==============
figure                          definition                                           bound
==============================  ===================================================  ==============
reach                           Gneg at the top code over the need with wiring       1.2 or more
floor                           Gneg at code 0 over the need without wiring          0.8 or less
step                            Q of the code above 25 less Q of the code below      less than 2.5
supply                          reference, common-mode generator and both tails,     4.7 mA or less
                                every qcode leg on, at 1.2 V
noise                           input-referred differential noise at f0 at tt and    3.6 nV/rtHz
                                ss_hot, trimmed to Q of 25                           or less
==============================  ===================================================  ==============

The supply and noise bounds are the plan's. The specification's limits are
5 mA and 4 nV/rtHz.

Noise and compression
---------------------

The noise is computed on the differential half circuit at f0, with the input
through Ccor and Rcor, both pairs from the tables, the spiral model with the
wiring allowance, the bank loss, and the bank capacitance that puts the peak
at f0. The sources are the drain thermal noise of the input and negative-gm
devices, 4kT times the real part of the tank admittance, and 4kT/Rcor at each
gate, each referred to the input through the gain that the same network gives.
The gate resistance, the induced gate noise and the tail noise are left out.
The tail noise is common mode to first order.

The compression estimate balances, at f0, the tank's loss against the
fundamental of the two pairs' large-signal drain currents over one period,
read from the tables with both tails ideal. The negative-gm pair's fundamental
cannot exceed 4/pi times half its tail current. The gain drop at 100 mV
differential input is printed beside the stretch row's limit of 1 dB.

Results
-------

These are the figures of ``slotank size specs/tank2g4.toml`` on the corrected
spiral model, w 23.55 um, s 3 um and d 299.76 um (the Spiral page), before
layout.

=========================  =======================================
device                     size
=========================  =======================================
input pair, each           80 fingers of 2 um, L 0.13 um (160 um)
negative-gm pair, each     56 fingers of 2 um, L 0.13 um (112 um)
mirror reference           10 fingers, L 1 um
input pair tail            400 fingers, L 1 um
qcode base leg             8 fingers, L 1 um
qcode0 to qcode7 legs      1 to 128 fingers, L 1 um
qcode0 to qcode7 switches  1, 1, 1, 1, 2, 4, 8 and 16 fingers, L 0.13 um
common-mode replica        2 fingers, L 0.13 um
rppd of the generator      16.61 kohm from vdd, 17.5 kohm to vss
Ccor, Rcor                 6.9 pF and 303 ohm a side
bank                       plates of 7.39 um, switches of 9 fingers,
                           fixed capacitor 0.723 pF (the Bank page)
=========================  =======================================

==========  ===========  ==========  =============  ===========  ============  ===========  ============
corner      need mS      trim mA     gm/ID at trim  worst reach  worst floor   worst step   supply mA
==========  ===========  ==========  =============  ===========  ============  ===========  ============
tt          1.723        0.312       22.1           2.649        0.264         0.597        3.467
ss_hot      2.930        0.744       15.7           1.289        0.102         0.296        3.122
ff_cold     1.014        0.143       28.4           5.333        0.764         0.970        3.862
==========  ===========  ==========  =============  ===========  ============  ===========  ============

The need and trim are at spiral_lscale 1 with the wiring allowance. The top
code carries 1.407 mA at tt at 1.2 V. The reach and floor columns give the
worse of the two spiral_lscale values. With the spiral's lower loss the need
at ff_cold fell from 1.279 to 1.014 mS, and the floor check took the base leg
down from 11 to 8 fingers, where code 0 gives 0.764 of the need. The predicted noise is 1.82 nV/rtHz at tt,
2.60 nV/rtHz at ss_hot and 1.41 nV/rtHz at ff_cold. The compression estimate
at tt is 5.8 dB, so the stretch row is not met.

Comparison with ngspice
-----------------------

tests/test_sizing_stage.py builds the stage of the prediction in ngspice: both
sized pairs on inductor3 with the wiring allowance and a resistor for the bank
loss, the tank capacitance of the prediction, ideal tails, and the input
through Ccor and Rcor. It trims the negative-gm tail to Q of 25 by .ac and
holds the pair's net Gneg there, the input-referred noise and the compression
to the prediction.

==================================  ==========  ==========  ===========
figure                              ngspice     predicted   tolerance
==================================  ==========  ==========  ===========
trim current at tt                  0.3742 mA   0.3760 mA   printed
trim current at ss_hot              0.8227 mA   0.8265 mA   printed
net Gneg of the pair at tt          1.820 mS    1.828 mS    15 %
net Gneg of the pair at ss_hot      2.857 mS    2.868 mS    15 %
noise at tt, nV/rtHz                1.875       1.869       15 %
noise at ss_hot, nV/rtHz            2.659       2.654       15 %
compression at tt, 100 mV           5.98 dB     6.38 dB     1.5 dB
==================================  ==========  ==========  ===========

The net Gneg is Gneg less half the pair's drain conductance, taken in ngspice
from the pair alone at the trimmed current at f0. The ngspice figures are
those of a run of the test file at commit af16ef6, on the sizes and spiral of
the first model. On the present sizes the test passes within its tolerances,
and its figures were not printed again.
