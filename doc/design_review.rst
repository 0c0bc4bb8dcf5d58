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
     - The range is set in Gneg from the tool's own gm/ID tables and the whole tank conductance, with at least 1.2 times the need at the top code and at most 0.8 times at code 0, at spiral_lscale 0.95 and 1.05, and a step of less than 2.5 in Q. The DAC has a base leg and eight binary legs, qcode0 to qcode7, for 256 codes (finding 20).
     - In part. The reach, floor and step checks of ``slotank size`` pass at every corner, with the worst reach 1.289 at ss_hot, the worst floor 0.764 at ff_cold and the worst step 0.970 at ff_cold, on the corrected spiral model. tests/test_sizing.py holds the checks to their bounds. The trim bench with the code forced at ss_hot and ff_cold comes with the benches.
   * - 3
     - With ibias_scale 1.1 at ff_cold and a top code large enough for finding 2, the supply current reaches 4.9 to 5.8 mA against the limit of 5 mA.
     - high
     - The current is budgeted at 4.7 mA at ff_cold with the bias branches itemised, with a larger spiral L, a higher gm/ID in the input pair and a smaller bias share as the levers.
     - In part. ``slotank size`` itemises the current at 1.2 V with every qcode leg on from its tables and an .op of the common-mode generator, 3.862 mA at ff_cold and 3.467 mA at tt, and fails above 4.7 mA. The op bench at tt and ff_cold on the schematic and the supply_current row after extraction come with the benches.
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
     - Ccor is at least 10 times the gate capacitance with Miller (finding 16), Rcor follows from RcorCcor = L/Rs(DC), and the noise prediction counts the divider and Rcor.
     - In part. The predicted noise is 2.60 nV/rtHz at ss_hot. On the sizes of the first spiral model it was 2.654 nV/rtHz against 2.659 nV/rtHz from a .noise of the stage in ngspice (tests/test_sizing_stage.py, which holds it within 15 %). The trim bench .noise before and after extraction comes with the benches.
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

Findings of the second review and of the revised operating point
----------------------------------------------------------------

A second reading of the plan raised findings 12 to 15, each worked by hand.
The two that concern the negative-gm pair were run on its first-cut netlist
of 8 fingers of 2 um with the decks in doc/review/ (`make review`, one corner
each), which keep that netlist. Findings 16 to 18 came up while the operating
point was revised, and a further reading of the revised plan raised 19 to 22.
The figures of ``slotank size`` are those of the Sizing page, section Results.

.. list-table:: Findings 12 to 22
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A whole-block netlist with capacitance but no wire resistance passes both checks of the project's extraction. 1.2 ohm in series with the LC loop adds 1.2/36.2^2 = 0.92 mS to the tank conductance at 2.4 nH, beyond the reach at ss_hot, while sign-off still reports a Q near 25.
     - high
     - The own extraction carries the wire resistance of the core and the feed lines, and a wiring allowance of 0.5 ohm in series with the loop enters the Gneg need.
     - In part. The sizing counts the allowance (0.372 to 0.379 mS) in the reach at every corner. An .ac of the extracted tank2g4_core puts about 0.3 ohm in series with the bank at fcode 31 and 0.4 ohm at fcode 0 (the Bank page, section Layout allowances), inside the allowance but leaving little for the feed lines. The extraction tests come with the own extraction, on pending row slotank:extraction:tank2g4.
   * - 13
     - The spiral's L may be 5 % off the model, more than the tuning margin. With the bank reaching 2.15 GHz at tt, capacitors 10 % low and L 4.5 % low, the real lowest peak is 2.32 GHz while tune_low reads 2.27 GHz.
     - high
     - The bank spans about 2.10 to 2.75 GHz at tt, so that both tune rows hold with L 5 % high and low. inductor3 reads a global spiral_lscale.
     - In part. The reach, floor and step checks and the bank's tune span run at spiral_lscale 0.95 and 1.05 at every corner (``slotank size``, tests/test_bank.py). The span reaches 2.2490 GHz at code 31 at ff_cold and 2.6090 GHz at code 0 at ss_hot, the two tightest, with allowances for the layout's capacitance set from the extracted core, and a bank 10 % smaller misses at ff_cold. The tune bench comes with the benches, on pending rows tank2g4:spec:tune_low and tune_high.
   * - 14
     - The first-cut pair of 2 x 16 um gives 2.04 mS at 1.26 mA and 2.96 mS at 2.5 mA at ss_hot (negm_reach deck), against 3.24 mS needed at the top code, and reaching it by current alone takes the supply at ff_cold past 5 mA.
     - high
     - The pair is widened and sized by gm/ID, and reach, step and supply are solved together before layout.
     - The sized pair of 56 fingers of 2 um a device runs at gm/ID 15.7 at the ss_hot trim, and its top code reaches 1.289 times the need there. tests/test_sizing.py fails the reach check on the first-cut pair at ss_hot.
   * - 15
     - At 100 mV differential input and Q of 25 the output is about 0.7 V, and holding Q needs about 1 mA of fundamental from the negative-gm pair, whose tail gives at most about 0.2 mA at the trim. The negm_limit deck gives 0.276 mA of fundamental at 0.45 V (the hand figure of a switched pair is 0.255 mA).
     - stretch
     - None within the noise and supply rows, and the row is a stretch row. The compression estimate counts the pair's limiting, and the p1db bench will measure the figure.
     - The estimate is 6.23 dB at tt against 5.90 dB from a .tran of the stage at 100 mV (tests/test_sizing_stage.py, within 1.5 dB). Pending row slotank:stretch:compression stays.
   * - 16
     - The noise row at ss_hot needs input devices of about 160 um with about 0.6 pF of gate capacitance with Miller, so Ccor at 20 times would take 12 pF a side, while 2 pF a side loses about a quarter of the signal.
     - high
     - Ccor is at least 10 times the gate capacitance with Miller, and the divider is counted in gain and noise.
     - Ccor is 6.9 pF a side, 10 times the 0.682 pF of ff_cold rounded up, the largest over the corners. The predicted noise with the divider is held to a .noise of the stage within 15 % at tt and ss_hot (tests/test_sizing_stage.py).
   * - 17
     - With Gm of 4 mS at ss_hot, a tank conductance of 3.8 mS and Gneg of 2.7 mS, the input pair gives 2.7 nV/rtHz and the tank 3.3 nV/rtHz, 4.3 nV/rtHz together against 4.
     - high
     - The input pair is about 160 um a device at a tail of 2.0 mA.
     - The input pair is 80 fingers of 2 um (160 um) at gm/ID 14.4 at tt, and the predicted noise at ss_hot is 2.60 nV/rtHz, under the plan's 3.6 nV/rtHz (``slotank size``, held to ngspice as above).
   * - 18
     - 1 pF of switched capacitance with 10 ohm of switch resistance adds (w0 C)^2 R = 2.3 mS, more than the spiral's own loss at tt.
     - high
     - The bank's Q at its highest code is at least 40 at tt, and the conductance it adds enters the Gneg need.
     - The bank's switch is the smallest that gives its switched units a Q of 40 at the top code at tt (43.5 with 9 fingers). Its conductance at every code and corner comes from an .op of its devices and is printed, and the top code's figure enters the tank conductance, 0.446 mS at tt and 0.812 mS at ss_hot (the Bank page). An .ac of the bank alone holds the model's capacitance within 0.8 % and its conductance within 5 % at codes 0 and 31 (tests/test_bank.py, bound 3 % and 20 %).
   * - 19
     - At the codes that trim ff_cold the pair is in weak inversion, so no width makes code 0 at ff_cold give Q above 30, and the healthy design already oscillates at ff_cold at the code trimmed at tt. The fault negm_widened_ff could not be built as defined.
     - high
     - The fault widens the pair by the smallest factor, in steps of 0.25, that fails a binding row, and names that row. The kicked bench at a code that oscillates at ff_cold shows that an oscillating tank is caught.
     - Not built yet. The fault and the kicked bench come with the benches, on pending row slotank:fault:negm_widened_ff.
   * - 20
     - A top code of 1.1 mA gives 3.7 mS at ss_hot, 1.12 times the need, and 1.2 ohm of wiring takes Q to 17 to 19.5. A base leg of 0.05 mA gives 0.96 times the need at ff_cold, so the trim sits on code 0.
     - high
     - The range is set against the need with the bank loss, the wiring allowance and spiral_lscale 0.95 and 1.05, with 256 codes to keep the step at ff_cold small, and the spiral is widened for a higher Q.
     - The sizing's checks pass (finding 2). The spiral is 23.55 um wide (the Spiral page). A 64-code DAC over the same range fails the step check at ff_cold in tests/test_sizing.py. A 128-code DAC over the same range steps Q by at most 1.93 there and passes the check, because the sized range is narrower than the plan's, and the test that expects it to fail is kept as an expected failure.
   * - 21
     - qcode 16 with 128 codes sits on the stability edge at ff_cold, where a gm/ID of 31 instead of 35 turns Q from -175 to +590, so the cover test of finding 10 can fail on a healthy design.
     - medium
     - The forced code is picked at run time from the healthy ff_cold .ac, as the lowest code whose signed Q is negative and below 100 in magnitude.
     - Not built yet. It comes with the kicked bench, on pending rows tank2g4:spec:decay and decay_mismatch.
   * - 22
     - Four fault copies that each rerun characterise, layout and extraction take at least 16 minutes on two cores against 10 budgeted.
     - medium
     - The sizes are a committed view, ``make build`` works from it without characterise, and layout faults stop after layout.
     - In part. cells/tank2g4_sizes.toml is the committed view, held equal to the one ``make check`` sizes by a [[rebuilt]] entry, and ``make build`` renders from it without any sweep. The CI budget is redrawn when one extracted trim search is timed.
   * - 23
     - The Greenhouse sum has no closed form that inductor3 can write as .param lines, so the library keeps the current-sheet L, 6.3 % above the Python sum at w 17 um and d 277.98 um.
     - high
     - The generating script writes the Greenhouse sum of the 2-turn and 4-turn paths in closed form as .param expressions in w, s and d.
     - models/inductor3.lib writes both sums in w, s, d and feed, with Grover's closed forms for parallel, collinear and inclined bars (the Spiral page, The inductor3 subcircuit). tests/test_inductor3.py holds the library's L to the Python sum within 1 %: +0.10 % on tank2g4's spiral, +0.16 % on a 4-turn spiral and +0.12 % on the reference's w, s and d drawn with the tool's feeds, because the library has no TopMetal1 feeds or port sheet. A turn count of 3 stops the run.
   * - 24
     - A Greenhouse sum takes 127 ms for a 2-turn path and 402 ms for a 4-turn one, and a synthesis that uses it for every candidate takes 15 to 27 minutes.
     - high
     - The synthesis searches with the current-sheet expression and refines only its best candidates by the Greenhouse sum, with a cache by geometry, vectorised pair sums and the filament solve timed.
     - The Greenhouse sum is the vectorised ``greenhouse.filament_matrix`` of one bar a piece, about 5 ms a geometry, cached by geometry. The synthesis searches on the current-sheet estimate scaled to the full model at its best spiral, and solves only its six best candidates and the width grid around the best on the full model. The synthesis is cached by its arguments, and the tests take tank2g4's spiral from one session fixture. ``slotank spiral specs/tank2g4.toml`` took 3.2 to 4.3 s and ``slotank size specs/tank2g4.toml`` 9.0 to 11.3 s with its tables cached, in three runs each on 8 cores, against 76 to 92 s before (the Spiral page, Synthesis).
   * - 25
     - Rs(f) is held only at the typical sheet resistance, while the excess at ff_cold sets the code-0 floor and sign-off simulates the same model.
     - medium
     - The filament solve runs at the ss_hot and ff_cold sheet resistances too, the excess is held within 15 % at every corner, and the ladder's temperature fit is tested at -40 C and 125 C.
     - The filament solve runs at the sheet resistance and temperature of tt, ss_hot and ff_cold, and tests/test_spiral_yardsticks.py holds the closed form's excess to it within 15 % at each (the Spiral page, Yardsticks). The corrected model reads -7.4, -4.8 and -3.5 % for the reference and -13.9 % at ss_hot and -14.2 % at ff_cold for tank2g4. tank2g4 at tt reads -15.9 % and stays a strict expected failure with its figures. The ladder equals the closed form in R at -40 C and 125 C by its fit, and tests/test_inductor3.py holds inductor3 to the model at tt, ss_hot, ff_cold and 85 C within 1 %.
   * - 26
     - The plan's operating-point table still gave the skin factor and the spiral L of the first model.
     - low
     - The rows that rest on the first model say so and refer to the rerun sizing.
     - The plan's own text. specs/tank2g4.toml no longer types a planned L and Rs into [tank], and ``slotank solve`` takes them from the synthesised spiral. The Spiral page gives the figures of the corrected model and of the resynthesised spiral, w 23.55 um within the raised 400 um bound.
   * - 27
     - Codes trimmed at one temperature and held at another leave Q outside 20 to 30. No document said when codes are found.
     - medium
     - The Sizing page says calibration repeats whenever the die temperature moves.
     - No test or run.
