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

The layout adds capacitance that the schematic does not hold, on the tank
nodes and on each switch node, and the span has only a few percent of margin.
The spec's [sizing] table therefore gives two allowances that the sizing
counts like devices: wiring_pf across the tank at every code, and
switch_node_ff on each switch node of every unit. They are set from the
extracted core (see Layout allowances below), so the fixed capacitor and the
plates are sized for the drawn bank rather than the schematic one.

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
af16ef6, with the layout allowances of 0.2 pF across the tank and 12 fF on
each switch node. Each plate is 7.39 um square, each switch has 9 fingers of
2 um at L 0.13 um, and the fixed capacitor is 0.720 pF. The switch node
capacitances below include the allowance.

========  ==========  =========  ==============  ===========  =============  =============
corner    R_on ohm    plate fF   switch node     Q at the     bank at        bank at
                                 off, fF         top code     code 0, pF     code 31, pF
========  ==========  =========  ==============  ===========  =============  =============
tt        36.71       83.10      24.13           43.5         1.0100         2.0072
ss_hot    55.37       91.33      24.49           26.2         1.0913         2.2047
ff_cold   29.25       74.89      24.01           60.6         0.9303         1.8088
========  ==========  =========  ==============  ===========  =============  =============

The bank adds 0.446 mS to the tank at its top code at tt, 0.812 mS at ss_hot
and 0.289 mS at ff_cold, and 0.036 to 0.041 mS at code 0, where the bias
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
tt        0.95         2.1539           2.8209
tt        1            2.0996           2.7498
tt        1.05         2.0493           2.6837
ss_hot    0.95         2.0664           2.7419
ss_hot    1            2.0146           2.6730
ss_hot    1.05         1.9666           2.6090
ff_cold   0.95         2.2490           2.9014
ff_cold   1            2.1922           2.8281
ff_cold   1.05         2.1394           2.7600
========  ===========  ===============  ==============

The tightest are code 31 at ff_cold with spiral_lscale 0.95, 51 MHz inside
tune_low, and code 0 at ss_hot with spiral_lscale 1.05, 109 MHz inside
tune_high.

Layout allowances
-----------------

The allowances were set from an .ac at 2.4 GHz at tt of tank2g4_core with
outp and outn driven differentially at the supply, qcode 0, the inputs at their
common-mode voltage, once on the schematic and once on the netlist that
signoff extracts from the layout with wire resistance (pex with parasitics
"rc"), on the layout of commit 9cb60af. The difference is what the layout
adds across the tank.

==========  ==========================  ==========================  ==================
code        added by the layout, fF     allowance in the model, fF  conductance added
==========  ==========================  ==========================  ==================
0           298                         326                         0.18 mS
31          179                         200                         0.38 mS
==========  ==========================  ==========================  ==================

At code 0 the allowance is the 200 fF across the tank and 126 fF from the
12 fF on each switch node through the plates. The extra capacitance at code 0
over code 31 is wiring on the switch nodes, which adds to each unit's
off-state capacitance and so narrows the span; the allowance on the switch
nodes makes the sizing take larger plates for it. The conductance that the
layout adds is wire resistance, about 0.3 ohm in series with the bank at
code 31 and 0.4 ohm at code 0, inside the 0.5 ohm wiring allowance of the
sizing but leaving little of it for the spiral's feed lines. This .ac was run
for this page and is not a test of the project. The tune bench after
extraction will measure the rows themselves.

Comparison with ngspice
-----------------------

tests/test_bank.py runs an .ac of the rendered tank2g4_bank alone at tt at
2.4 GHz, driven differentially, at code 0 and code 31, and holds the
capacitance to the model within 3 % and the conductance within 20 %. The
schematic has no layout wiring, so the model is taken without its allowance
there. The same file holds the resonance at code 0 to 1/(2 pi sqrt(LC)) with
the spiral's L at that frequency within 1 %, and tests/test_sizing.py holds
the switch conductance at the top code to 31 (w0 Cu/2)^2 R_on within 5 %.

==========  ==================  ==================  ==================  ==================
code        C ngspice, pF       C model, pF         G ngspice, mS       G model, mS
==========  ==================  ==================  ==================  ==================
0           0.8911              0.8842              0.0511              0.0489
31          2.0074              2.0073              0.4510              0.4463
==========  ==================  ==================  ==================  ==================

A bank with every plate and the fixed capacitor 10 % smaller misses tune_low
at ff_cold with spiral_lscale 0.95, at 2.3475 GHz, and the check names that
corner with the corners in either order. The ngspice figures are those of a
run of the test file at commit af16ef6.
