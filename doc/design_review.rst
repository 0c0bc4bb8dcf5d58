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
