Design review
=============

The plan of tank2g4 was reviewed before any design work, as set out in the project's design review of the plan. Each finding is listed below with the case that fails, its severity, the fix taken into the plan, and the test or run that covers it. Where the covering test belongs to a part of the flow that is not built yet, the row says so, and the matching row of signoff/pending stays open until that part exists.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's KLayout LVS deck reads a three-turn inductor3 with wrong width, spacing and diameter, and writes four terminals in the order LA, LC, LB and substrate, so LVS of tank2g4 would fail.
     - high
     - Only turn counts that the deck reads back within 1 % are drawn (2 turns for tank2g4). inductor3 has the ports la, lc, lb and b in the kit's order, with b tied to vss, and d is the inner diameter.
     - Not built yet. The spiral drawing step adds the test of rules/spiral.lvs at 2 and 4 turns, and `signoff run signoff/tank2g4.toml --only lvs` on the whole block.
   * - 2
     - A qcode range set as a multiple of the tt tail current gives Q of 13 to 19 at the top code at ss_hot and Q above 30 at code 0 at ff_cold.
     - high
     - The range is set in Gneg at the extreme corners from the tool's own gm/ID tables and the whole tank conductance, with 1.2 times the need at the top code at ss_hot, at most 0.8 times at code 0 at ff_cold, and a step of less than 2.5 in Q.
     - Not built yet. The sizing step adds the reach check in slotank.sizing, and the trim bench step confirms it with the code forced at ss_hot and ff_cold, before and after extraction.
   * - 3
     - With ibias_scale 1.1 at ff_cold and a top code large enough for finding 2, the supply current reaches 4.9 to 5.8 mA against the limit of 5 mA.
     - high
     - The current is budgeted at ff_cold with the bias branches itemised, with a larger spiral L, a higher gm/ID in the input pair and a smaller bias share as the levers.
     - Not built yet. The op bench at tt and ff_cold on the schematic and the supply_current row after extraction come with the benches.
   * - 4
     - The trim picks only stable codes, so a widened negative-gm pair moves the ff_cold trim to a lower code and the decay row stays met.
     - high
     - The fault negm_widened_ff widens the pair by the smallest factor that makes ff_cold oscillate at the code trimmed at tt, and must fail spec:q_trimmed. The trim bench prints its code, signed Q and decay ratio even when no code meets the target.
     - Not built yet. The fault entry and its run at several factors come with the trim bench.
   * - 5
     - ngspice evaluates a frequency-dependent Rs only in .ac and .noise and keeps the last value, so the transient tank differs from the small-signal one.
     - medium
     - The skin effect is a fixed R-L ladder in inductor3, fitted to the closed-form Rs at DC and at f0.
     - Not built yet. The spiral model step adds the .ac test of inductor3 at 10 MHz and 2.4 GHz and the kicked decay test alone and after an .ac.
   * - 6
     - A bisection on Q reads a large negative Q beyond the stability edge as below the target and walks into unstable codes.
     - medium
     - The search bisects on the signed damping 1/Q, aims at 1/25, accepts only positive damping and rounds to the nearer bracketing code by abs(Q - 25).
     - Not built yet. A unit test of the search on the recorded sequence, with the edge moved by one code each way, comes with the trim bench.
   * - 7
     - With Ccor shorted and the inputs driven at 0 V, the input pair turns off and the lowpass row passes.
     - medium
     - Every bench drives inp and inn at the input common-mode voltage that the tool computes.
     - Not built yet. The fault ccor_shorted, with the input pair's tail current held within 10 % of the healthy value, comes with the benches.
   * - 8
     - At ss_hot the noise reaches 3.9 to 4.0 nV/rtHz once the Ccor divider is counted, with no margin to the limit of 4 nV/rtHz.
     - medium
     - Ccor is at least 20 times the gate capacitance with Miller, Rcor follows from RcorCcor = L/Rs(DC), and the noise prediction counts the divider and Rcor.
     - Not built yet. The trim bench .noise at ss_hot and the comparison of predicted noise with ngspice at tt and ss_hot come with the sizing and bench steps.
   * - 9
     - Fault copies that rebuild with the whole design flow add several minutes each of simulation, and a fault whose build fails is not counted as caught.
     - medium
     - `make build` renders and lays out without simulating, and every fault entry rebuilds with it. The CI budget is redrawn from one timed extracted trim search.
     - In part. `make build` exists without a simulate step, and the fault drains_swapped rebuilds with it in `signoff run signoff/tank2g4.toml`. The timed trim search comes with the benches.
   * - 10
     - A kick of several hundred millivolts lets an unstable tank settle into a limit cycle and read as decaying.
     - low
     - The kick's first differential swing stays below 10 mV.
     - Not built yet. The kicked bench at ff_cold with qcode 16 and qcode 0 forced comes with the trim bench.
   * - 11
     - A diameter quoted as outer but read as inner diameter gives 3.9 nH and a tuning range that misses 2.50 GHz.
     - low
     - Every quoted diameter is the inner diameter d.
     - Not built yet. The spiral synthesis test of tank2g4's turns, width, spacing and diameter comes with the spiral model step.

Cases of the second review
--------------------------

A second reading of the plan raised four cases, each worked by hand. Each was held against the plan, and the two that concern the negative-gm pair were run on its first-cut netlist with the decks in doc/review/ (`make review`, ngspice 45 with the kit's models, one corner each). All four cases held. None of the parts they concern is built yet, so each rule below is written for the part that will carry it, and the case stands on the pending row named.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Case
     - What was run and found
     - Rule for the part, and its pending row
   * - 1
     - A whole-block netlist that holds capacitance but no wire resistance passes both checks of the project's extraction. A series resistance of 1.2 ohm in the feeds and bank wiring adds about 0.92 mS to the tank conductance, which moves the Gneg needed at ss_hot beyond the planned reach while sign-off still reports a Q near 25.
     - Not simulated, because the block is not laid out. The arithmetic was repeated by hand (w0L = 36.2 ohm at 2.4 nH and 2.4 GHz, 1.2/36.2^2 = 0.92 mS) and the extraction rule of the plan was read. The case holds.
     - The extraction of tank2g4 carries the wire resistance of the core and the feed lines, and a test fails when a known tank wire has no resistance in that netlist. Pending row slotank:extraction:tank2g4.
   * - 2
     - The closed-form L that sizing and every bench share may differ by 5 % from the Greenhouse sum, which exceeds the tuning margin. With the bank reaching 2.15 GHz at tt, capacitors 10 % low and L 4.5 % low, the real lowest peak is 2.32 GHz while tune_low reports 2.27 GHz.
     - Not simulated, because the spiral and the bank are not built. The two frequencies were repeated by hand (2.15/sqrt(0.9) = 2.27 GHz, 2.27/sqrt(0.955) = 2.32 GHz). The case holds.
     - The spiral's L is corrected to the Greenhouse sum of the drawn spiral with its feeds, and the bank must hold tune_low and tune_high with L 5 % high and 5 % low. Pending rows tank2g4:spec:tune_low and tank2g4:spec:tune_high.
   * - 3
     - The qcode reach demanded at ss_hot (1.2 times 2.7 mS) needs a top code whose current at ff_cold takes the supply beyond 5 mA, and the wider code range enlarges the Q step.
     - negm_reach at ss_hot (mos_ss, 125 C, 1.08 V) gives a differential Gneg of 2.04 mS at the top-code tail of 1.26 mA and 2.96 mS at 2.5 mA, against a reach of 3.24 mS. The first-cut pair of 16 um cannot reach it at any current the supply allows. The case holds.
     - Before layout, L, the pair width and the qcode DAC are solved together for the reach at ss_hot, the supply current at ff_cold and the Q step at every corner. Pending rows tank2g4:spec:q_trimmed and tank2g4:spec:supply_current.
   * - 4
     - With 100 mV differential input the pair's 0.4 mA tail cannot return the current that holds Q at the linear swing of 0.45 V, so the gain drops by more than 1 dB.
     - negm_limit at tt holds the tank nodes at 1.2 V with a 0.45 V differential sine at 2.4 GHz. The pair returns a fundamental line current of 0.276 mA, near the hand limit (4/pi) x 0.2 mA = 0.255 mA of a fully switched pair, against the 0.63 mA needed. The case holds.
     - The solver's compression estimate includes the limiting of the negative-gm pair, its tail is sized for the current needed at 100 mV input, and Gneg is trimmed by switched source degeneration rather than by tail current alone. Pending row slotank:stretch:compression.
