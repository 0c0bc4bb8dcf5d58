Spiral
======

The tank's inductor is a symmetric, centre-tapped octagonal spiral of n turns
of width w and spacing s, drawn on TopMetal2 with its crossings passing under
on TopMetal1. Its diameter d is always the inner diameter, measured across the
flats as the kit's LVS deck measures it. The outer diameter is
d + 2nw + 2(n - 1)s. Two feed lines of 30 um, as wide as the turns, run from
the outer turn to the LA and LB pins. The kit has no model for this device, so
slotank states its own in slotank.spiral and writes it as the ngspice
subcircuit inductor3 in models/inductor3.lib.

Geometry
--------

The turns are counted from the inside. Turn k has a centreline diameter of
d + w + 2k(w + s), and every side of an octagon of centreline diameter D is
D tan(22.5 degrees) long. The current enters at LA, runs inward on the left
half of the outer turn, crosses to the right half of the next turn, and so on
to the inner turn, where the centre tap LC is joined. It leaves outward on the
other halves and ends at LB, turning the same way in every piece. The
crossings between turns alternate between the top and the bottom sides, and
each takes a pitch w + s out of the two sides it joins. Of the two diagonals
of a crossing, the inward one stays on TopMetal2 and the outward one passes
under on TopMetal1, with a square TopVia2 array at each end. The feed lines
take two pitches out of the outer turn's bottom side, and each meets a TopVia2
array at its pin.

The drawn lengths follow in closed form.

=====================  ====================================================
quantity               expression
=====================  ====================================================
TopMetal2 length       8 tan(22.5) [n(d + w) + n(n - 1)(w + s)] - 2n(w + s)
                       + (n - 1) sqrt(2)(w + s) + 2 x 30 um
TopMetal1 length       (n - 1) sqrt(2)(w + s)
TopVia2 arrays         2(n - 1) + 2
cuts a side            floor((w - 2 x 0.5 + 1.06)/1.96)
=====================  ====================================================

``Spiral.path`` gives the same path as straight centreline pieces, and the
tests hold their summed lengths to these expressions.

Rules
-----

The geometry is refused unless it meets the kit's rules and reads back
through its LVS deck.

==========================  ===========================================
rule                        limit
==========================  ===========================================
turns                       2 or 4
width w                     2.0 um to 30 um
spacing s                   2.0 um or more
inner side                  at least 3w + 2s, the room for a crossing
w, s and d                  on a 0.01 um grid
==========================  ===========================================

The width and space minimums are those of TopMetal2, which are stricter than
those of TopMetal1 (1.64 um). Wider lines than 30 um need slits in TopMetal2.
The grid is twice the 5 nm manufacturing grid, so that the drawing stays
symmetric about its axis. The kit's LVS deck reads 2 and 4 turns back within
1 %, and reads 3 turns with w, s and d off by 30 % or more, so 3 turns are
refused with that reason.

Model
-----

All values are differential, from la to lb.

==============  ============================================================  ==========================================
element         expression                                                    source
==============  ============================================================  ==========================================
L               current-sheet expression for octagons, c1 = 1.07,             Mohan, Hershenson, Boyd and Lee, Simple
                c2 = 2.29, c3 = 0, c4 = 0.19, with d_avg and the fill         accurate expressions for planar spiral
                ratio from the inner and outer diameters                      inductances, IEEE JSSC 1999
feed L          2(Lbar - M) for the two feed lines, Lbar the partial self     Greenhouse, IEEE Transactions on Parts,
                inductance of a bar and M the mutual inductance of two        Hybrids and Packaging 1974
                parallel filaments at two pitches
Rdc             sheet resistance times squares, TopMetal2 and TopMetal1,      the kit's process specification,
                at 3800 and 3700 ppm/K from 27 C, plus the TopVia2 arrays     section 2.13
                at 1.1 ohm a cut
Rs(f)           each metal's Rdc times sqrt(f/fb + 1/(1 + f/fb)),             the thesis, appendix B.2.2,
                fb = rho/(t^2 pi mu0)                                         equations B.11 and B.12
Cs              (n - 1) w^2 eps_ox over the 2.8 um between TopMetal1 and      Yue and Wong, Physical modeling of spiral
                TopMetal2                                                     inductors on silicon, IEEE TED 2000
Cox             eps_ox times the path's area over the 11.63 um of oxide       Yue and Wong
                under TopMetal2
Csub, Rsub      eps_si and the 50 ohm cm substrate over an effective depth    Yue and Wong, with the substrate of the
                of 100 um under the path's area                               process specification
==============  ============================================================  ==========================================

The metal thicknesses (3 um and 2 um), the heights and the via resistance are
those of the kit's typical interconnect stack. The vias take the temperature
coefficient of TopMetal1. The substrate under the spiral has no p-well, so its
bulk resistivity applies. The effective depth of 100 um is an assumed figure.
The substrate adds 3 % to the tank2g4 spiral's loss at 2.4 GHz. Halving the
depth lowers the spiral's Q at tt from 16.79 to 16.70, and doubling it raises
Q to 16.97.

The shunt elements form a double pi. A quarter of Cox, Csub and Rsub sits at
each end and half at the middle of the winding, and Cs bridges la and lb. The
centre tap reaches the middle through the resistance of its lead.
``Spiral.differential_impedance`` solves this network with the closed-form
Rs(f), and L, Rs and Q at a frequency are read from it with the substrate node
grounded. The self-resonance is the first frequency where the differential
reactance turns capacitive.

The inductor3 subcircuit
------------------------

models/inductor3.lib is written by slotank.inductor3 from the numbers of
slotank.spiral through the template templates/inductor3.lib.j2, each time the
views are rendered. The same expressions are written in ngspice's parameter
syntax.

=====  ==============================================
port   function
=====  ==============================================
la     one end, pin LA on TopMetal1
lc     centre tap, pin LC on TopMetal2
lb     other end, pin LB on TopMetal1
b      substrate node, tied to vss by its user
=====  ==============================================

==========  ===========================================  =======
parameter   meaning                                      default
==========  ===========================================  =======
w           width in metres                              15u
s           spacing in metres                            2u
d           inner diameter in metres                     265u
nr_r        turns                                        2
feed        feed line length in metres                   30u
fit         frequency of the skin-effect fit in hertz    the spec's f0
==========  ===========================================  =======

The subcircuit reads the global parameters rsh_topmetal2 and rsh_topmetal1 at
27 C, which every deck must set, and spiral_lscale, which scales the series
inductance and is 1 by default. A deck that sets spiral_lscale must do so
after including the library, because ngspice keeps the last definition.

ngspice can make a value depend on frequency only in .ac and .noise, so each
half of the winding is a fixed R-L ladder, r0 + jwl0 + (r1 || jwl1). The
ladder equals the closed form at DC and, at the fit frequency, its resistance
equals Rs(f). The reactance of l1 at the fit frequency is four times the skin
resistance added there at 27 C, and r1 is the smaller root that gives that
resistance. The ladder's inductance at the fit frequency is the closed-form
series inductance at 27 C, and it drifts by less than 0.1 % at -40 C and
125 C.

ngspice turns any element whose value holds the temperature into a noiseless
behavioural source. The ladder's inductors are therefore fixed, and its
resistors follow the temperature through their tc1 and tc2 coefficients,
referred to a nominal temperature of 27 C. The metal and via resistors take
the metals' coefficients. The skin resistor r1 takes a quadratic coefficient
fitted through 27 C and the ends of the kit's model range, -40 C and 125 C,
so the fit is exact at those temperatures and within 0.1 % of the closed form
between them.

Synthesis
---------

``slotank spiral specs/tank2g4.toml`` takes the target L at f0 and the
outer-diameter bound from the spec's [spiral] table and f0 from its [block]
table. Options override them, and ``--turns`` limits the turn counts tried.
For each turn count, width and spacing, the inner diameter on the grid is
solved so that the model's L at f0 meets the target within 0.1 %. The
geometry of the highest Q at f0 at tt is kept. The search steps the width by
1 um over the rule range and the spacing over 2, 3 and 4 um, then refines the
width in steps of 0.25, 0.05 and 0.01 um around the best.

A spiral must stay inductive up to three times f0, so that its L at f0 is set
by the winding and not by its own capacitance. The command exits with 1 and a
message when no spiral reaches the target within the bound, when every spiral
that reaches it resonates below three times f0, when the target is below the
smallest spiral the rules allow, when a value is missing, zero, negative or
not a number, and when 3 turns are asked for.

The corners are read from signoff/tank2g4.limits.toml. The command prints the
geometry, the series L by the closed form and by the Greenhouse sum over the
path, an instance line, the differential L, Rs at DC, Rs and Q at f0 and the
self-resonance at each corner, and the ladder elements at each corner.

The tank2g4 spiral
------------------

The figures below were printed by ``slotank spiral specs/tank2g4.toml`` for
2.4 nH at 2.40 GHz within an outer diameter of 350 um.

==================  =========
quantity            value
==================  =========
turns               2
width w             19.27 um
spacing s           2 um
inner diameter d    267.69 um
outer diameter      348.77 um
==================  =========

=======  ======  ========  =========  ============  =======  ===================
corner   temp C  L nH      Rs DC ohm  Rs ohm        Q        self-resonance GHz
=======  ======  ========  =========  ============  =======  ===================
tt       27      2.4000    1.2514     2.1557        16.79    34.8
ss_hot   125     2.3997    2.2334     3.0912        11.71    34.8
ff_cold  -40     2.4002    0.6526     1.5090        23.99    34.8
=======  ======  ========  =========  ============  =======  ===================

The search takes the widest line that still fits 2.4 nH inside the bound,
because Q rises with width. At 20 um the spiral no longer fits. The planned
spiral of 15 um width has a Q of 14.0 at tt in this model, against the
planned 13, which counted current crowding that the model leaves out.

Verification
------------

Each figure that the model gives is held to a second method in the tests.

=============================  ================================================  ===========  ==========================================
figure                         compared with                                     tolerance    result
=============================  ================================================  ===========  ==========================================
L at f0, Rs at 10 MHz and f0   .ac of inductor3 alone at tt, ss_hot and          1 %          within 0.1 % for tank2g4 and a 4-turn
                               ff_cold, and Rs at 85 C                                        spiral
Rdc                            squares and vias counted by hand, and .op of      1 %          1.5739 ohm at tt, 2.8008 ohm at ss_hot
                               inductor3                                                      for w 15, s 2, d 265 um
self-resonance                 .ac sweep of inductor3                            1 %          34.90 GHz against 34.79 GHz
noise                          .noise of inductor3 against 4kT Re(Z)             1 %          within 0.01 % at tt and ss_hot
spiral_lscale                  .ac of inductor3 at 0.95 and 1.05                 1 %          scales L and leaves Rs
decay                          kicked .tran of a tank of inductor3, C and a      10 %         within 0.2 % of w0/2Q at tt and ss_hot,
                               controlled-source Gneg at Q 25, alone and after                alone and after the .ac
                               an .ac, against w0/2Q from the .ac
series L                       Greenhouse sum over the path                      5 %          missed, see below
=============================  ================================================  ===========  ==========================================

The results were printed by running the test functions of
tests/test_inductor3.py, tests/test_spiral.py and
tests/test_spiral_greenhouse.py on the committed model.

Known differences
-----------------

The current-sheet expression gives more inductance than the Greenhouse sum
over the drawn path. For the tank2g4 spiral it gives 2.388 nH against
2.248 nH, 6.2 % more, and for a 4-turn spiral of w 8 um, s 2 um and
d 200 um it gives 5.3 % more. Both cases miss the 5 % that the test asks and
are kept as expected failures. A finer Greenhouse sum, with each line split
into three and six parallel strips, and two concentric circular loops of the
same area both land within 2 % of the Greenhouse sum. The expression models
the winding as a thin current sheet, while the two thick TopMetal2 lines with
a gap between them have a larger geometric mean distance. If the Greenhouse
sum is right, the drawn spiral holds about 0.94 of the model's L and f0 lies
about 3 % above the model's.

The model leaves out the capacitance between turns, current crowding and the
proximity effect, and the coupling between the two halves of the winding. The
differential behaviour does not depend on that coupling, but the
common-mode inductance from la and lb together to lc does.
