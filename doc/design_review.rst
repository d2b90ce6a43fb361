Design review
=============

The plan of AURIM was reviewed before design work began by reviewers who were given only the requirements and the plan. Each finding below was worked through by hand, the plan was fixed, and the table names the run that covers it. A second reading of the plan added the case at the end. "Not yet run" names the part of the work that will run it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit's long pfet_01v8 needs about 1.15 V of VSG at ss_1v62_m40, so with 200 uA in node X would sit near 0.26 V, below what the output stack needs, and the buffer tail would keep 0.07 V.
     - serious
     - Long fold mains near weak inversion, short fold cascodes, buffer pair of L about 0.25 um, and the PMOS and NMOS diodes of the beta multiplier in different branches.
     - transfer prints V(X), VCASP and the margins of the fold mains, output cascodes and buffer tail at 200 uA, at every corner. At ss_1v62_m40 on the schematic X sits at 0.454 V, the fold mains keep 71 mV over VDSAT and the buffer tail 97.5 mV, just under the 0.1 V that the plan asks for.
   * - 2
     - The supply-rejection paths add in amplitude, not in power, and node X follows VDDA so that its capacitance to VSS injects ripple current that the fold copies into LOAD.
     - serious
     - Budget split again by amplitude with the node X path included, and the buffer's GBW held at ss_1v62_m40.
     - psrr at all three corners in CI (42.4 dB at ss_1v62_m40 on the schematic). One run outside CI with 100 fF added at X, before the buffer and bias wire loads were added, took ss_1v62_m40 from 43.1 dB to 40.1 dB, a cost of 3.0 dB rather than the 2 dB expected, so the drawn array's capacitance at X must be held near the estimate.
   * - 3
     - A fixed VCASN cannot keep every unit saturated from 20 to 200 uA at ff_1v98_105 and ss_1v62_m40.
     - serious
     - VCASN follows the input through a tracking unit and a replica stack, with a floor current for zero input.
     - transfer prints the bottom and cascode margins of a reference and an output unit at 5, 20 and 200 uA.
   * - 4
     - A dead bias passes: start-up and wake measures against a final value of zero pass at t = 0, and .ac and .noise decks on a dead operating point read about 46 dB and near-zero noise.
     - serious
     - Every bench checks its operating point before it prints a figure and prints a failing figure otherwise. startup prints the run length when the final bias is too low.
     - The start-up fault in signoff/aurim.toml. psrr and noise refuse an operating point whose output is more than 2 % off, shown by tests/test_dead_bias.py with PD held high. The same test from a .nodeset at the off rails is a listed miss, because ngspice's operating point still finds the running bias.
   * - 5
     - Swapping two units across the centroid changes nothing, so such a layout fault could never fail.
     - serious
     - The layout fault trades a reference unit and the output unit beside it.
     - Not yet run (drawn array).
   * - 6
     - A circuit fault in the mirror netlist stops moving any figure once the array is simulated from its layout.
     - serious
     - The model-moving fault leaves out one finger of the fold's output device, a block that stays schematic.
     - The fold fault in signoff/aurim.toml, caught by slope_error.
   * - 7
     - Driving INN at a DC level opens the buffer loop at DC and puts the output on a rail, so the phase margin describes a saturated stage.
     - moderate
     - The loop stays closed at DC with an injection at INN, and the margin is printed at 10 mV, 200 mV and the top of the range.
     - stability at every corner.
   * - 8
     - A gradient bench that groups devices by drain net and overwrites delvto drops the half unit's term and the kit's corner shift.
     - moderate
     - Whole stacks are grouped by the cascode's drain net and width, and the gradient is added to the kit's own delvto of both devices, with both signs.
     - gradient at every corner, and tests/test_gradient.py on the signed shift of each stack. The run on a small netlist with a known answer is not yet built.
   * - 9
     - A point-symmetric pattern chosen at random differs in second moments by up to 16 pitch squared, which misses the gradient row.
     - moderate
     - The slot pattern is pinned, and the netlist writer checks both moments of each group.
     - spice/aurim_mirror.py refuses a pattern whose second moments differ by more than 0.4 pitch squared. gradient at every corner.
   * - 10
     - At wake the clamp opens before VCASN exists, so the sense node charges towards vdd_domain and the charge later runs into LOAD.
     - moderate
     - The clamp is released only once VCASN is up.
     - wake prints the peaks of the sense node and of LOAD. At ss_1v62_m40 on the schematic they reach 1.03 V and 0.95 V at 100 uA, and VOUT still settles in 0.51 us. Wake at 200 uA is not yet run.
   * - 11
     - The buffer's output NMOS leaves saturation near 36 mV, so the low end rests on the first stage's gain.
     - moderate
     - First stage with a cascoded mirror load, and the errors at 5, 10 and 20 uA printed.
     - transfer prints VOUT/LOAD - 1 and VOUT against the reference at 5, 10 and 20 uA.
   * - 12
     - The half unit's relative sigma was given as twice the unit's, where area scaling gives sqrt(2).
     - minor
     - Text corrected.
     - None needed. The ratio-spread formula in aurim/matching.py is tested against a direct draw of unit currents.
   * - 13
     - No row fails when VOUT is wrong between 5 and 20 uA, where the buffer is weakest, because the slope fit starts at 20 uA and output_error is taken at 100 uA.
     - moderate
     - transfer reports the worst error at 5 and 10 uA as output_error_pct when it exceeds 5 %, and the project's own row low_end_error holds it within 5 % at every corner.
     - transfer at every corner.
