Bank
====

The capacitor bank of tank2g4 sets its centre frequency. It holds a fixed
capacitor and five binary-weighted switched bits on fcode0 to fcode4, 32 codes
in all, with fcode0 the least significant bit and code 0 the least
capacitance. ``slotank size`` sizes it with the rest of the block and writes
it to the [bank] table of the sized view. ``slotank bank specs/tank2g4.toml``
prints the bank of the committed view by code and corner with its tune span,
and exits with 1 when the span misses a tune row.

Circuit
-------

A unit is differential: a cap_cmim plate from outp to a switch node, an
sg13_lv_nmos switch between the two switch nodes with its gate on the bit's
fcode port, and a second plate from the other switch node to outn. The top
plates meet the tank nodes, so the bottom plates' parasitic capacitance falls
on the switch nodes. Bit b has 2^b units, whose switch nodes are joined, and
one rppd of 40 kohm from each of its two switch nodes to vss. The resistors
give the switch nodes a DC path at both levels of the code, and with the
switch on they hold its source and drain at 0 V, so its gate drive is the
full supply. The fixed capacitor is two equal cap_cmim halves in
antiparallel across outp and outn, so each tank node sees one top and one
bottom plate.

With the switch on, a unit is its two plates in series with the switch's
on-resistance, and it adds (w0 Cu/2)^2 R_on of conductance to the tank. With
the switch off, each plate is in series with the capacitance of its switch
node, which sets the capacitance of code 0.

Sizing
------

The switched span is the capacitance that moves the resonance from 2.75 GHz
to 2.10 GHz with the spiral's L at f0 at tt, 0.998 pF differential, the plan's
span. A wider switch lowers R_on but adds capacitance on the switch nodes,
which raises the capacitance of code 0 and so needs larger plates for the same
span. The sizing therefore takes the switch fingers in turn from one, finds for
each the plate that gives the span, and keeps the first switch whose bank has
a Q of at least 40 at its top code at tt, the plan's bound. The Q is that of
the switched units alone, without the fixed capacitor.

The fixed capacitor is sized last, after the pairs and the qcode DAC, so that
the resonance at code 0 with the negative-gm pair at qcode 0 lies at 2.75 GHz
at tt with the spiral's L at spiral_lscale 1. Where the devices and the
switched units alone already resonate below that, no fixed capacitor helps,
and the sizing stops with that message.

Model
-----

The unit is characterised at each corner by an .op of its devices with the
corner's process, capacitor and resistor libraries and its temperature: the
switch of the sized finger count at its gate levels of the corner's supply and
0 V with both ends at 0 V, a plate, a half of the fixed capacitor and a bias
resistor. From the switch it takes gds and, for each of its ends, the
intrinsic capacitance to gate and bulk, the overlap and the junction
capacitance. The bank's differential admittance at a code is then solved on
the nodes of each bit: the two plates, the two switch node capacitances, the
bias resistors and the switch's conductance between the nodes.

The resonance at a code is the frequency where the differential susceptance of
the spiral model, of the bank and of the two pairs crosses zero. The pairs'
capacitance is that of the Sizing page's half circuit at f0, with the
negative-gm pair at its qcode 0 current and the input pair seen through its
gate network, as the tune bench runs. It is taken at f0 for every code.

Results
-------

These are the figures of ``slotank size specs/tank2g4.toml`` at commit
fa9193c. Each plate is 6.95 um square, each switch has 8 fingers of 2 um at
L 0.13 um, and the fixed capacitor is 1.067 pF.

========  ==========  =========  ==============  ===========  =============  =============
corner    R_on ohm    plate fF   switch node     Q at the     bank at        bank at
                                 off, fF         top code     code 0, pF     code 31, pF
========  ==========  =========  ==============  ===========  =============  =============
tt        41.30       73.57      10.51, 11.23    43.5         1.2100         2.2070
ss_hot    62.29       80.84      10.77, 11.62    26.2         1.3214         2.4249
ff_cold   32.90       66.30      10.44, 11.07    60.6         1.1010         1.9885
========  ==========  =========  ==============  ===========  =============  =============

The bank adds 0.395 mS to the tank at its top code at tt, 0.719 mS at ss_hot
and 0.256 mS at ff_cold, and 0.045 to 0.054 mS at code 0, where the bias
resistors give most of it. The sizing counts the top code's figure in the
tank conductance at each corner. One code moves the resonance by 31 MHz at the
top of the span and by 14 MHz at the bottom, and by 22 MHz near 2.40 GHz, at tt.

The tune rows need the resonance at code 31 at 2.30 GHz or below and at code 0
at 2.50 GHz or above, at every corner, with the spiral's L 5 % above and below
the model. ``slotank size`` checks both at spiral_lscale 0.95 and 1.05, and
prints spiral_lscale 1 beside them.

========  ===========  ===============  ==============
corner    lscale       code 31, GHz     code 0, GHz
========  ===========  ===============  ==============
tt        0.95         2.1541           2.8210
tt        1            2.0998           2.7498
tt        1.05         2.0494           2.6838
ss_hot    0.95         2.0585           2.7143
ss_hot    1            2.0069           2.6461
ss_hot    1.05         1.9590           2.5828
ff_cold   0.95         2.2596           2.9343
ff_cold   1            2.2025           2.8601
ff_cold   1.05         2.1495           2.7913
========  ===========  ===============  ==============

The margins are 40 MHz at ff_cold at code 31 and 83 MHz at ss_hot at code 0.
They hold about 3 % of the tank capacitance, which is what the layout's wiring
capacitance on outp and outn must stay within.

Comparison with ngspice
-----------------------

tests/test_bank.py runs an .ac of the rendered tank2g4_bank alone at tt at
2.4 GHz, driven differentially, at code 0 and code 31, and holds the
capacitance to the model within 3 % and the conductance within 20 %. The
same file holds the switch conductance at the top code to 31 (w0 Cu/2)^2 R_on
within 5 %, and the resonance at code 0 to 1/(2 pi sqrt(LC)) with the
spiral's L at that frequency within 1 %.

==========  ==================  ==================  ==================  ==================
code        C ngspice, pF       C model, pF         G ngspice, mS       G model, mS
==========  ==================  ==================  ==================  ==================
0           1.2169              1.2100              0.0550              0.0491
31          2.2070              2.2070              0.4033              0.3951
==========  ==================  ==================  ==================  ==================

A bank with every plate and the fixed capacitor 10 % smaller misses tune_low
at ff_cold, at 2.3702 GHz with spiral_lscale 0.95 and 2.3103 GHz at 1, and
the check names that corner with the corners in either order. The ngspice
figures are those of a run of the test file at commit fa9193c.
