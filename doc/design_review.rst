Design review
=============

The plan of AURIM went through four design reviews, recorded in the AURIM design review document: one of the plan before design work began (findings 1 to 12), one of the plan for the drawn array and the model (findings 13 to 17), one of the plan for the wake at every input and the calibrated mode (findings 18 to 22), and one of the plan for drawing the whole macro (findings 23 to 27). A review repair (R1 to R11) is a fault that was found by running a landed design on a clean clone. Case A was added to the first round when the plan was read again, and cases M1 to M5 say what the model leaves out and how far it was seen to disagree.

The column "Checked by" says how the failing case itself was confirmed in this project. "Run" means that a bench or test named in the last column showed it, "reading" means that it was confirmed by reading the plan, the netlists, the kit's model cards or the sign-off tool's help, with no simulation. The last column names the run that covers the fix. Unless a row says otherwise, its figures come from ``signoff run signoff/aurim.toml`` with the mirror array extracted and every other block as its schematic. The rows of findings 23 to 26 and repairs R9 and R10 come from the run of .ci/run on 2026-12-26, with the array, the fold and the load extracted.

Findings and repairs
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 8 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Checked by
     - Test or run
   * - 1
     - The kit's long pfet_01v8 needs about 1.15 V of VSG at ss_1v62_m40, so with 200 uA in node X would sit near 0.26 V, below what the output stack needs, and the buffer tail would keep 0.07 V.
     - serious
     - Long fold mains near weak inversion, short fold cascodes, buffer pair of L about 0.25 um, and the PMOS and NMOS diodes of the beta multiplier in different branches.
     - run
     - transfer prints V(X), VCASP and the margins of the fold mains, output cascodes and buffer tail at 200 uA, at every corner. At ss_1v62_m40 X sits at 0.427 V, the fold mains keep 95 mV over VDSAT and the buffer tail 97.7 mV, just under the 0.1 V that the plan asks for.
   * - 2
     - The supply-rejection paths add in amplitude, not in power, and node X follows VDDA so that its capacitance to VSS injects ripple current that the fold copies into LOAD.
     - serious
     - Budget split again by amplitude with the node X path included, and the buffer's GBW held at ss_1v62_m40. With the array drawn, a capacitor and resistor from PB to VSS cancel most of the X path (design notes, "Rejection lost with the array extracted").
     - run
     - psrr at all three corners: 51.8, 47.9 and 53.4 dB at tt_1v80_27, ss_1v62_m40 and ff_1v98_105. A run outside CI on the first cut with 100 fF added at X took ss_1v62_m40 from 43.1 dB to 40.1 dB, a cost of 3.0 dB. With the array extracted and before the cancellation, ss_1v62_m40 read 41.0 dB.
   * - 3
     - A fixed VCASN cannot keep every unit saturated from 20 to 200 uA at ff_1v98_105 and ss_1v62_m40.
     - serious
     - VCASN follows the input through a tracking unit and a replica stack, with a floor current for zero input.
     - reading
     - transfer prints the VDS of the bottom and the cascode of a reference and an output unit at 5, 20 and 200 uA, from their labelled middle nodes, since the extraction renumbers the devices. At ss_1v62_m40 and 200 uA the reference bottom keeps 148 mV and the output cascode 281 mV.
   * - 4
     - A dead bias passes: start-up and wake measures against a final value of zero pass at t = 0, and .ac and .noise decks on a dead operating point read about 46 dB and near-zero noise.
     - serious
     - Every bench checks its operating point before it prints a figure and prints a failing figure otherwise. startup prints the run length when the final bias is too low.
     - run
     - The start-up fault in signoff/aurim.toml, caught at every corner. psrr and noise refuse an operating point whose output is more than 2 % off, shown by tests/test_dead_bias.py with PD held high. The same test from a .nodeset at the off rails is a listed miss, because ngspice's operating point still finds the running bias.
   * - 5
     - Swapping two units across the centroid changes nothing, so such a layout fault could never fail.
     - serious
     - The layout fault trades a reference unit and the output unit beside it.
     - reading
     - The layout fault in signoff/aurim.toml (tests/faults/layout_swap.patch, built with make layout) is caught by ratio_gradient. On a patched copy gradient printed 0.31 % at tt_1v80_27, and signoff's lvs of signoff/aurim_mirror.toml still matched.
   * - 6
     - A circuit fault in the mirror netlist stops moving any figure once the array is simulated from its layout.
     - serious
     - The model-moving fault leaves out one finger of the fold's output device, a block that stays schematic.
     - reading
     - The fold fault in signoff/aurim.toml is still caught by slope_error with the mirror extracted (faults, 3 of 3 caught).
   * - 7
     - Driving INN at a DC level opens the buffer loop at DC and puts the output on a rail, so the phase margin describes a saturated stage.
     - moderate
     - The loop stays closed at DC with an injection at INN, and the margin is printed at 10 mV, 200 mV and the top of the range.
     - reading
     - stability at every corner. The margin moves by at most 0.19 degrees when 2 mV is added at INP (margin_offset_check).
   * - 8
     - A gradient bench that groups devices by drain net and overwrites delvto drops the half unit's term and the kit's corner shift.
     - moderate
     - Whole stacks are grouped by the cascode's far diffusion net and width, and the gradient is added to the kit's own delvto of both devices, with both signs.
     - reading
     - gradient at every corner, and tests/test_gradient.py, which runs the command on a two-stack netlist. Its x shift of -1.945 % agrees within 3 % with the hand value of -2 mV times gm/ID (-1.915 %), y gives exactly zero, and each diagonal gives the x value times cos 45 degrees.
   * - 9
     - A point-symmetric pattern chosen at random differs in second moments by up to 16 pitch squared, which misses the gradient row.
     - moderate
     - The slot pattern is pinned, and the pattern check refuses a pattern whose second moments differ by more than 0.4 pitch squared.
     - reading
     - tests/test_gradient.py on the pattern check. gradient on the extracted array gives at most 0.079 % (ff_1v98_105) against 0.1 %.
   * - 10
     - At wake the clamp opens before VCASN exists, so the sense node charges towards vdd_domain and the charge later runs into LOAD.
     - moderate
     - The clamp is released only once VCASN is up.
     - run
     - wake prints the peaks of the sense node and of LOAD at 5, 100 and 200 uA. At ss_1v62_m40 they reach 0.89 V and 0.64 V at 100 uA and 1.41 V and 1.25 V at 200 uA, and VOUT settles in 0.44 and 0.49 us.
   * - 11
     - The buffer's output NMOS leaves saturation near 36 mV, so the low end rests on the first stage's gain.
     - moderate
     - First stage with a cascoded mirror load, and the errors at 5, 10 and 20 uA printed.
     - run
     - transfer prints VOUT/LOAD - 1 and VOUT against the reference at 5, 10 and 20 uA.
   * - 12
     - The half unit's relative sigma was given as twice the unit's, where area scaling gives sqrt(2).
     - minor
     - Text corrected.
     - reading
     - None needed. The ratio-spread formula in aurim/matching.py is tested against a direct draw of unit currents.
   * - A
     - No row fails when VOUT is wrong between 5 and 20 uA, where the buffer is weakest, because the slope fit starts at 20 uA and output_error is taken at 100 uA.
     - moderate
     - transfer reports the worst error at 5 and 10 uA as output_error_pct when it exceeds 5 %, and the project's own row low_end_error holds it within 5 % at every corner.
     - reading
     - transfer at every corner (at most 0.51 %, at ff_1v98_105).
   * - 13
     - Once the mirror's wire loads go, node X keeps no capacitance for the route to the fold or the fold's own gate wiring, so rejection reads better than the chip. OUT's capacitance to SENSE costs more than the same to VSS.
     - serious
     - An estimated 40 fF from X to VSS stays outside the drawn cell, in spice/aurim.spice. OUT runs on its own metal track with a VSS track between it and SENSE.
     - run
     - make pex prints OUT's extracted capacitance: 44.9 fF to VSS and 7.3 fF to SENSE, 63.3 fF in all. psrr at the three corners (finding 2).
   * - 14
     - The block benches that the model reads did not sit at the circuit's operating point: mirror_dc held VCASN at 1.0 V, the buffer benches took IBIAS from ideal sources, and fold_dc had no mirror on X.
     - serious
     - mirror_dc, fold_dc and buffer_dc now take their bias from aurim_bias and their neighbours from the circuit, and the model fails when a block bench's SENSE, VCASN, X or IBIAS differs from the whole chain's by more than 3 mV or 2 %.
     - run
     - The model bench at the three corners. With the old ideal bias, buffer_dc's error at 8.6 mV read 0.533 % at ss_1v62_m40, and with the real bias it reads 0.259 %.
   * - 15
     - model_agreement cannot fail for a wrong model, because the transistors' slope errors are all under 0.3 %.
     - serious
     - Own rows hold each term at 100 uA against its own transistor measurement within 0.03 % (mirror_term_diff, fold_term_diff, buffer_term_diff), and the model against the transistors at 5 and 10 uA within 0.1 % (low_current_diff). model_slope_error carries the fold fault into the model.
     - reading
     - The model bench at the three corners. The fold fault moves model_slope_error to -12.5 %, and the planted slip in the model (the buffer term's sign) fails buffer_term_diff at ff_1v98_105 and low_current_diff at every corner.
   * - 16
     - The chain's spread was taken against a load copy that draws its own mismatch.
     - serious
     - chain_mc judges VOUT against the same sample's own load, with the load current metered, and prints the load's own spread apart.
     - run
     - chain_mc over 30 samples at tt_1v80_27: chain 1.13 % at 100 uA and 8.7 % at 10 uA (both stretch rows, missed), fold 0.31 % (met), load 0.92 % (reported).
   * - 17
     - The array as planned fails Magic's full DRC (LU.2) and LVS, because the dummies' gates lie on the row lines.
     - moderate
     - A p-tap strip in every unit, and the netlist wires each dummy as drawn.
     - reading
     - signoff run signoff/aurim_mirror.toml passes drc (the kit's KLayout deck and Magic's full rules) and lvs (131 devices and 6 ports).
   * - 18
     - The open-loop Miller buffer is too slow as a comparator: at 0.1 mV of overdrive, with the 0.8 pF Miller capacitor in, a decision takes about 0.1 ms at ss_1v62_m40.
     - serious
     - In CAL a transmission gate opens the Miller branch and an NMOS grounds its far node, and a diode switched in by CAL holds the first stage near its trip point while OUT is low (design notes, "Open Miller branch turned itself back on" and "First stage ran away in the low decision").
     - reading
     - cal_decision at every corner: the decision from the opposite side at 0.1 mV takes 1.69, 2.24 and 0.99 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 against 5 us. The overdrive is injected as the pair's equivalent current, because a source in series with INP moves both gates in CAL (design notes, "Overdrive in series with INP"). The logic gives each bit 10 clocks of 500 ns, of which 3.75 us remain for CMP after its synchroniser, and the mixed-signal search at the three corners (finding 22) reads CMP at that time.
   * - 19
     - Five magnitude bits cannot give both a step of 0.15 to 0.25 mV and a range of 6 mV at every corner, since the step follows absolute temperature, and a code found at -40 C leaves 62 % of the offset at 105 C.
     - serious
     - Seven bits in two's complement, OT6 the sign, from 64 unit sources of a fixed fraction of the tail, so that code -1 is one unit and the sign step never rests on 64 units matching 63. The README tells to search at power-on and after 20 K of temperature change.
     - reading
     - trim at every corner: the step reads 0.159, 0.141 and 0.172 mV and the range 10.06, 8.92 and 10.87 mV. The step at ss_1v62_m40 is 0.82 times that at ff_1v98_105, not 0.62, because the pair is not fully in weak inversion (gm/I of 16 to 20 per volt). The planted fault dac_sign fails trim_step_min at every corner, and is judged on trim_sign_step, the three codes across the sign, where it reads -0.159 mV at tt_1v80_27 (design notes, "Sign fault run too long for CI").
   * - 20
     - A search interrupted by PD, or started in power-down, reads CMP low for every remaining bit, stores a code up to 6 mV from right and raises DONE.
     - serious
     - The macro gets RDY, which rises once the bias runs and the clamp has opened, and is latched until PD rises. CAL is gated by PD inside the buffer, and CMP and RDY are low in power-down. aurim_cal takes PD and RDY through two-stage synchronisers, refuses START until RDY is high, aborts on PD rising or RDY falling, restores the last good code from a shadow register and leaves DONE low.
     - run
     - modes at every corner: with PD and CAL both high, CMP and RDY stay below 0.1 uV and VDDA draws 0.0069 uA at ff_1v98_105. PD rising during CAL pulls VOUT below 0.001 mV within 1.9 us. The logic's testbench (logic, 273 cases) raises PD during the entry wait, bit 3, bit 0 and the exit wait, drops RDY with PD low during bit 3 and the exit wait, and presses START during power-down, with RDY low and at the cycle PD falls. Each case checks that CAL and BUSY fall, that OT returns to the last good code and that DONE stays low. The planted fault cal_ignores_pd, a search that runs on through power-down, shows the failing case itself: after PD rose in bit 0, the testbench expected the last good code, 24, with DONE low, and found code 19 with DONE high. It counts 17 failed checks.
   * - 21
     - The 5 uA wake did not close: SENSE charged from 0 V on 5 uA, X came down from VDDA on 2.3 uA, and VOUT settled 6.33 us after PD fell at ss_1v62_m40 and not at all within 16 us at ff_1v98_m40 and sf_1v62_m40.
     - serious
     - The clamp release is latched, SENSE is lifted to a unit replica's level after the release, and X is brought down from VDDA to a fold replica's level by a sink that a current comparison switches off, with the whole hold disconnected when the window ends (design notes, "Wake at every input").
     - run
     - wake_settling_low at every corner: 1.03, 1.56 and 1.01 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_105, and at the four crossings in the crossing-corner report. The wake deck prints X's undershoot below its final value, at most 0.5 mV at 5 uA at every corner and crossing. Before the fix the wake bench gave 6.33 us at ss_1v62_m40 with the array extracted, and CLAMP closed five times.
   * - 22
     - The search with its logic was to be shown on transistors at one condition only, while the slowest decision and the smallest step lie at ss_1v62_m40 and the largest step at ff_1v98_105, so a clocks-per-bit value proven at tt_1v80_27 could read CMP too early at ss_1v62_m40.
     - serious
     - The mixed-signal bench cal_mixed runs aurim_cal in d_cosim (Icarus) on the transistor-level macro at the three corners, with 5 fixed-seed samples at each, from START to DONE at the 2 MHz clock. The logic's testbench and the flow stay without corners, and the 30-sample statistics come from cal_search, the DC search on transistors.
     - run
     - With 6 clocks a bit on a copy of the logic, which leaves CMP 1.75 us after its synchroniser, cal_mixed ended two of its five samples at ss_1v62_m40 one code below the code that 10 clocks find, with residuals of -0.231 and -0.190 mV against a step of 0.141 mV, and one sample at tt_1v80_27 one code above, at +0.061 mV. cal_mixed at every corner, rows cal_residual_max and cal_time (``signoff sim`` of cal_mixed with its 5 samples at each corner): the largest residual is 0.105, 0.138 and 0.040 mV at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 against 0.3 mV, and every search takes 39.25 us against 100 us. At tt_1v80_27 the five samples end on the same codes as cal_search's first five samples (9, -19, 3, -11 and -2) with residuals within 3 uV of its own. The planted fault cal_lsb_first, which sets the bits LSB first, leaves residuals of 0.71 to 4.47 mV at tt_1v80_27 and fails cal_residual_max, as well as 251 checks of the logic's testbench.
   * - 23
     - X's capacitance to nodes that do not follow VDDA is far above the 100 fF budget, and the fixed poly branch of the old cancellation rolls off near 11 MHz while the fold's pole sits near 12 to 17 MHz, so the rejection from 1 to 100 MHz falls to 20.2 dB near 42 MHz at ss_1v62_m40.
     - serious
     - The cancellation now matches X in kind and tracks the fold's pole: a PMOS in the fold's own bias in series with NMOS junction replicas of the array's output cascodes, its node parked at VDDA in power-down, and a 5 pF MIM on LOAD (design notes, "Rejection hole between 1 and 100 MHz", "Slow wake from the cancellation branch" and "Replica junctions counted twice"). psrr_band_worst gates at 30 dB and supply_rejection_margin holds 45 dB at 1 MHz.
     - run
     - psrr on the landed design gave 25.8, 20.2 and 29.8 dB at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 with VDDA to LOAD at -20.6 dB at 20 MHz at ss_1v62_m40. psrr_band_worst now reads 35.3, 30.9 and 34.6 dB and supply_rejection_margin 62.8, 59.3 and 61.9 dB, VDDA to LOAD at 20 MHz is -37.3 dB at ss_1v62_m40, and x_capacitance reads 179.9, 206.4 and 161.9 fF with the fold and array extracted.
   * - 24
     - Benches behind locked rows read devices (the fold's and the buffer's in transfer, the bias current in startup, the pair's gm and the sinks' currents in trim, the block benches for the model), so each would be void once its block is extracted.
     - serious
     - Every deck that prints a judged figure meters currents through zero-volt sources of the bench and reads labelled nets. The bias line is brought out of the open macro through a meter, gm and output conductance come from small steps at ports, and the model's and trim's buffer figures come from a copy of the run's netlist with the buffer's schematic, which each says in its output.
     - run
     - The whole sign-off with the fold and load extracted (53 of 53 rows). Each changed bench was rerun at tt_1v80_27 before and after, and every judged figure read as before within its noise (start_us 0.452 and 0.455 us, the model's ratio spread within 0.06 %).
   * - 25
     - The fold's finger fault patches a netlist that no longer acts once the fold is extracted, and a layout slip that keeps LVS clean moves no DC figure.
     - serious
     - The fold's netlist and layout come from one finger table. fold_finger drops one finger from the table, so both views lose it, and fold_swap trades two fingers of opposite sides in the table's placement only.
     - run
     - faults of the sign-off: fold_finger fails slope_error (-2.93 to -3.19 %) and model_slope_error (-2.87 to -3.19 %), fold_swap fails fold_gradient (0.099 to 0.152 % against 0.05 %) while LVS still matches, and the nine other faults are still caught.
   * - 26
     - A fold of one row of 100 um fingers fails Magic's LU.3, since the middle of each finger lies too far from a tap.
     - moderate
     - Each main is 32 fingers of W 25 um in four rows of 16 with n-tap strips between the rows and a dummy at each end, in a common-centroid pattern along x, y and both diagonals.
     - reading
     - drc of signoff/aurim_fold.toml in both decks, and fold_gradient at every corner (under 0.0001 % against 0.05 %).
   * - R1
     - make test stopped on a fresh clone with "No module named pytest", and the README asked for a venv made by hand.
     - serious
     - The Makefile makes build/venv from requirements.txt when it is missing, and .ci/run calls make test.
     - run
     - .ci/run on a clean clone.
   * - R2
     - The wake deck's trapezoidal steps rang point to point at ss_1v62_m40, and final_error_pct read -0.33 %.
     - serious
     - Every transient deck sets the gear method in its netlist, where a reset keeps it.
     - run
     - wake at ss_1v62_m40 now reads -0.04 % (design notes, "Integration method lost after reset").
   * - R3
     - The wake deck ran at 97.5 uA, where the row is stated at 100 uA.
     - moderate
     - The reference is trimmed with PD low, and wake prints 5 and 200 uA for information.
     - run
     - wake prints iin_ua of 99.98 uA.
   * - R4
     - This document said that the findings had been worked through by hand, without saying what had been done.
     - minor
     - The column "Checked by" above.
     - reading
     - None needed.
   * - R5
     - The 5 uA wake was printed for information only, and make corners wrote final_error_5ua_pct of -78.7 % and -69.3 % at ff_1v98_m40 and sf_1v62_m40 into the crossing-corner report without flagging it.
     - serious
     - Finding 21, and the row wake_settling_low.
     - run
     - As for finding 21.
   * - R6
     - make corners printed the figures at the crossings but judged only the rows of five benches, so a miss in a printed figure went unseen.
     - serious
     - make corners runs every bench that is not sampled, and its report opens with a table of every row of the configuration, own rows included, with met or missed at each crossing, then names each miss in a sentence. A row that holds at every corner and was not judged makes the report fail.
     - reading
     - tests/test_corners.py, and the crossing-corner report of the last make corners run.
   * - R7
     - The sign-off sampled ratio_mismatch at tt_1v80_27 only, while the ratio spread is wider at the extreme corners.
     - moderate
     - The own row ratio_mismatch_corners holds the same 30 seeds to 0.5 % at ss_1v62_m40 and ff_1v98_105.
     - run
     - ratio_mismatch_corners reads 0.442 % and 0.323 % at ss_1v62_m40 and ff_1v98_105 on the extracted array. The 0.485 % at ss_1v62_m40 that the review quotes was not seen in this project's runs with the sign-off's seeds, which read 0.343 % before this change and 0.442 % after it, with the mirror unchanged.
   * - R8
     - The rejection curve dips to about 21 dB near 20 MHz at ss_1v62_m40, between the frequencies of the two rejection rows.
     - moderate
     - psrr prints the worst rejection from 1 to 100 MHz and its frequency, reported by the own row psrr_band_worst, so that a change that deepens the dip shows.
     - run
     - psrr_band_worst read 21.2 dB at ss_1v62_m40 on the landed design before the calibrated mode, and 25.8, 20.2 and 29.8 dB at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 with its switches in. The Miller switch first took ss_1v62_m40 to 19.5 dB, and its gate is now filtered (design notes, "Miller switch carried the supply's ripple"). A copy without the Miller switch gave 21.1 dB, so the 0.8 dB left at ss_1v62_m40 comes with the switch itself.
   * - R9
     - aurim_bias held two instances named XR1 and two named XR2 (the beta multiplier's resistors and the RDY inverter), which a CDL netlist and LVS refuse.
     - moderate
     - The inverter's instances are XRDY1 and XRDY2.
     - run
     - tests/test_netlists.py fails on the old netlist and passes now. bias_dc and bias_startup print the same figures before and after at tt_1v80_27.
   * - R10
     - The sign-off noted at every run that operating points of cal_decision converged only by ngspice's transient fallback: five bisection steps near the trip, the gain's upper point and the start of the exit transient at tt_1v80_27, four steps at ss_1v62_m40. The fallback's end point was still drifting and put OUT at 0.789 V against 0.740 V.
     - moderate
     - The operating points with CAL high run at a relative tolerance of 1e-5 with ngspice's noopiter option, which goes straight to gmin stepping, and the transients run at 1e-6 as before.
     - run
     - cal_decision at the three corners with no fallback: the decision time is 1.71, 2.24 and 0.99 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_105, within 1.2 ns of the times before.
   * - R11
     - The README and datasheet stated the 5 uA wake, CMP's decision time and the residual's sign more widely than their runs hold.
     - minor
     - Each statement was narrowed, with no circuit change.
     - reading
     - None, documents only.
   * - M1
     - The DC model is not independent of the transistors: its block benches run the same subcircuits at the chain's own node voltages, so its agreement shows the split into terms and the equations, not separate physics.
     - moderate
     - Each term is held against its own transistor measurement, and the model against the transistors at 5 and 10 uA, where the buffer term is largest.
     - reading
     - The model bench. The largest disagreements seen are 0.060 % in slope at ff_1v98_105 and 0.026 % in VOUT at 5 uA at ff_1v98_105 (make linearity).
   * - M2
     - The DC model leaves out mismatch, the sense device, leakage and any curvature of the mirror's conductance, the fold's error and the buffer's gain between the levels that it reads.
     - minor
     - The mirror's conductance is taken halfway between SENSE and X, which took the mirror term's disagreement at ff_1v98_105 from 0.048 % to 0.008 %. The fold and buffer terms are straight lines between 0.75 and 1.25 times the nominal LOAD.
     - run
     - make linearity, from 5 to 200 uA at the three corners.
   * - M3
     - The noise and rejection budget runs its block decks on the same front end, so its agreement with noise and psrr (within 0.04 % and 0.03 dB) shows that the bookkeeping of the paths is complete rather than an independent prediction.
     - minor
     - Each block's noise is referred to VOUT through the DC gains, and each supply path is taken with its phase. The budget names the dominant path (the fold and X at 1 MHz) and block (the buffer, 47 % of the noise power at tt_1v80_27).
     - run
     - The model bench prints model_noise_uvrms and model_psrr_1mhz_db beside the transistor benches' figures.
   * - M4
     - The 100 MHz rejection rests on a phase relation: the VCASP path and the fold path are nearly opposite in phase there, and added by amplitude they would give only 21.8 dB at ff_1v98_105. Between the two stated frequencies the rejection dips to 21.2 dB near 22 MHz at ss_1v62_m40.
     - moderate
     - None yet. The stretch row holds with 33.6 dB at its worst corner, and the dip is shown in the datasheet's rejection curve.
     - run
     - The budget's path figures (path_vcasp_100mhz_db, path_fold_100mhz_db) and make datasheet's rejection sweep.
   * - M5
     - The ratio spread from the kit's threshold coefficient (3.356 mV um, with no beta term in the kit) reads 4 to 5 % above 300 mismatch samples and 15 to 18 % below the 30 samples that the row judges, whose own sampling spread is about 13 %.
     - minor
     - The spread is compared, never fitted, and counts the cascode's degeneration of each bottom and the half unit as its own term.
     - run
     - The model bench's model_ratio_spread (0.343 % at tt_1v80_27) against mirror_mc (0.408 % over 30 samples, 0.328 % over 300, run outside CI).

Mismatch spreads
----------------

Each spread below is split by device from a run at tt_1v80_27 over the same 30 fixed-seed samples. The chain's split comes from chain_mc, which prints the mirror's, the fold's and the buffer's error of each sample. The split inside a block comes from a deck outside CI that reran each sample with one group's threshold mismatch set to the group's mean. The kit's mismatch model shifts only the threshold.

.. list-table::
   :header-rows: 1
   :widths: 20 12 40 28

   * - Spread
     - Sigma
     - Dominant device and share
     - Run
   * - Chain at 100 uA
     - 0.96 %
     - The buffer's offset (0.80 %), then the fold (0.44 %) and the mirror ratio (0.38 %).
     - chain_mc, mirror extracted
   * - Chain at 10 uA
     - 8.0 %
     - The buffer's offset, because 1.6 mV is about 8 % of 21.5 mV.
     - chain_mc, mirror extracted
   * - Chain at 100 uA after the search
     - 0.587 %
     - The fold (0.44 %) and the mirror ratio (0.38 %). The residual offset adds about 0.03 %.
     - cal_search and chain_mc, mirror extracted
   * - Chain at 10 uA after the search
     - 0.77 %
     - The same gain spread, and the residual offset of 0.050 mV (0.23 % of 21.5 mV).
     - cal_search, mirror extracted
   * - Mirror ratio
     - 0.371 %
     - The bottoms, W 12 L 3 (0.360 % alone, 94 % of the variance). The cascodes alone give 0.035 %.
     - deck outside CI on mirror_mc, schematic
   * - Fold ratio
     - 0.39 %
     - The mains, W 100 L 1.75 in eight fingers a side (0.389 % alone, all but 0.2 % of the variance). The cascodes alone give 0.016 %.
     - deck outside CI, schematic, ideal 46.5 uA at X
   * - Buffer offset
     - 1.69 mV
     - The input pair (1.51 mV, 76 % of the variance), then the NMOS bottoms (0.78 mV) and the PMOS top sources (0.34 mV). Before the top sources were lengthened they gave 2.15 mV of the 2.89 mV.
     - deck outside CI, gate sensitivities times each device's sampled threshold shift, schematic

The mirror ratio reads 0.408 % on the extracted array (mirror_mc in signoff/aurim_mirror.toml) against 0.371 % on the schematic, with the same seeds. The cause of the difference was not checked. A likely one is that the extraction renumbers the devices, so that the same seed gives each device another draw.
