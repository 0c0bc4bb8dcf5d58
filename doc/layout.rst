Core layout
===========

tank2g4_core is everything of tank2g4 but the spiral. Its netlist,
cells/tank2g4_core.spice, and its layout scripts, layout/tank2g4_core.tcl and
one script for each subcell, are rendered from the sized view by ``slotank
render``. ``make build`` runs the scripts in Magic in the order below, each
subcell before the core that places it, and adds EXTBlock over every rppd in
the written GDS, which Magic leaves out and the kit's decks need. The kit's
Magic generators draw the transistors, capacitors and resistors of the new
cells, and all wiring is the project's own. tank2g4_negm draws its devices
itself, as it did before the core.

Cells
-----

=================  ====================================================  ==============
cell               holds                                                 size, um
=================  ====================================================  ==============
tank2g4_negm       cross-coupled pair, ABBA rows mirrored, a dummy at    34.7 x 15.0
                   each row end, P+ guard ring on vss
tank2g4_input      input pair, ABBA rows mirrored, a dummy at each row   45.5 x 16.1
                   end, its own P+ guard ring on vss
tank2g4_bias       reference, input tail, base leg and the eight qcode   49.3 x 64.2
                   legs interdigitated over 20 rows with the reference
                   in the middle rows, a dummy at each row end, the
                   qcode switches above, P+ ring on vss
tank2g4_network    Ccor of each side as six plates, mirrored, with Rcor  124.4 x 86.6
                   and the common-mode generator in the middle column
tank2g4_bank       31 units, five columns a side, outp plates on the     109.7 x 88.2
                   left and outn plates on the right, two switches of
                   neighbouring units of one bit side by side on the
                   axis, dummy plates on vss around every unit, the
                   fixed capacitor's halves mirrored at the top
=================  ====================================================  ==============

Floorplan
---------

From the bottom, the network sits at the core's lower edge with tank2g4_bias
under the left half of its plates. Ccor's bottom plates are on inp and inn,
so the mirror sits under the driven input and not under the gate nodes, and
the region is free of the network's own wiring from Metal1 to Metal4. A
channel above the network carries vdd, the input tail and the gate runs. The
input pair sits above the channel on the core's vertical axis, the
negative-gm pair above it, and the bank, upside down, on top. The outp and
outn buses run on TopMetal2 over TopMetal1 from the bank down to both pairs
and are mirror images about the axis, as are the gate runs from the network
to the input pair. vss straps run up both edges from the network's rail to
the bank's, and both guard rings are strapped to them.

Ports
-----

=================  ==========  ==================================================
port               layer       place
=================  ==========  ==================================================
inp, inn           Metal5      left and right edges, at the middle of the network
outp, outn         TopMetal2   top edge, either side of the axis
fcode0 to fcode4   Metal2      top edge, at a 1 um pitch
ibias, qcode0..7   Metal2      bottom edge, below the bias cell
vdd                Metal2      left edge, at the channel
vss                Metal1      bottom-left corner, on the network's rail
=================  ==========  ==================================================

Figures
-------

The core's bounding box is 124.36 x 213.41 um, 26,540 um2, the figure
tank2g4_core.area_um2 of ``signoff run signoff/tank2g4.toml`` at commit
9cb60af. The specification's limit is 30,000 um2 and the plan was 20,000 um2.
The network alone takes 10,775 um2, of which 9,170 um2 is Ccor, and the bank
takes 9,670 um2.

The wiring capacitance below was summed by net from the netlist that
signoff's pex with parasitics "rc" extracted from the layout of commit 9cb60af
in the run of .ci/run that gave the area.

==========  ==========  ================================================================
net         total, fF   largest parts, fF
==========  ==========  ================================================================
outp        229.0       outn 58.2, input_tail 51.9, vss 50.4, negm_tail 31.2, switch
                        nodes of the bank 31.2
outn        228.0       outp 58.2, input_tail 52.0, vss 49.1, negm_tail 31.0, switch
                        nodes of the bank 31.2
gate_p      76.0        vss 26.6, gate_n 18.9, inp 17.9, input_tail 4.8, outn 4.2
gate_n      75.3        vss 26.8, gate_p 18.9, inn 17.9, input_tail 4.3, outp 4.2
inp         120.5       vss 37.1, the bias cell's nets 64.3, gate_p 17.9
inn         68.6        vss 46.8, gate_n 17.9
==========  ==========  ================================================================

inp carries about 52 fF more than inn, to the mirror legs, the input tail and
ibias of the bias cell under it. inp is driven from outside, so this loads the
driver and does not unbalance the gates, which agree within 0.8 fF. What the
layout adds across the tank, and the allowances the sizing holds for it, are
in the Bank page, section Layout allowances.

The resistance from outp or outn to the bank's plates is 0.016 ohm, and to
the drains of both pairs together 1.74 ohm (outp) and 1.78 ohm (outn), most of
it inside the pair cells.

Checks
------

``signoff run signoff/tank2g4.toml`` holds tank2g4_core clean in the kit's DRC
and matching its netlist in LVS with pins and device sizes, and extracts it
with wire resistance for the benches. rules/guard_ring.py runs on the core's
GDS with the negative-gm pair's gates selected (``make check-guard-ring``),
and the planted fault guard_ring_deleted fails it. The density and antenna
rules are not run, because the core is not a finished tile.
