Design notes
============

Each entry is a failure met while AURIM was designed, with its cause and the fix that was kept. Figures come from the block benches under benches/blocks or the whole-macro benches, run with ``signoff sim`` at the corner named, on the schematic unless the entry says that the mirror array was extracted. A deck outside CI is named as such.

Bias
----

Slow start at ss_1v62_m40
   The first start-up branch charged its control node through a weak pull-up only, and the bias took 1.06 us to settle after PD fell. The node is now precharged during power-down, lifted by a small MIM capacitor on a fast supply ramp, and the injector is gated by PD_B. The bias_startup block bench settles in 0.56 us at ss_1v62_m40.

VCASN too slow, CLAMP released early
   The floor current of 0.3 to 0.6 uA needed microseconds to charge the 2.5 pF of cascode gates, and the first detector released the sense clamp with VCASN near 0.4 V. A copy of the core current now boosts VCASN while CLAMP is high, and the detector is scaled from the replica cascode so that it trips about 30 mV below the settled VCASN.

VCASP too high at ss_1v62_m40
   With the core at 0.7 times its nominal current at ss_1v62_m40, the fold mains had a margin of -3 mV. The replica main was resized for that corner, giving 71 mV.

Bias current spread
   The constant-gm core gives 7.1, 10.3 and 15.0 uA at ss_1v62_m40, tt_1v80_27 and ff_1v98_105, not the 0.5 to 1.9 times of a strong-inversion core, because its devices run in weak inversion. The buffer was checked at these currents in the whole-macro benches.

Cascode gate lines in the drawn bias
   With the bias first drawn, its extracted VCASN and VCASP wiring each cost about 0.6 dB of the worst rejection from 1 to 100 MHz at tt_1v80_27 (psrr, bias extracted, against the schematic bias with the same wiring taken out one net at a time), because the lines ran beside nets that carry VDDA's ripple. Each now runs on top of its channels between tracks of the rail that it follows, which gained 0.7 dB at tt_1v80_27 and cost 8.4 um of height. The worst rejection reads 34.9, 34.5 and 34.1 dB at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 with the mirror, fold, load and bias extracted (psrr, run outside CI on the bias's drawing).

Fold
----

Cascode length
   Fold cascodes of L = 0.25 um gave a 0.21 % 1:1 error at ff_1v98_105 and -55.8 dB of rejection. L of 0.5 to 0.6 um falls in model bins with an impact-ionisation term that put 3.8 nA into LOAD, 0.17 % at 2.3 uA. The cascodes use L = 0.45 um, which puts VCASP near 0.23 V at ss_1v62_m40 rather than 0.4 V.

Supply rejection through VCASP
   The fold first reached only -51.5 dB from VDDA to LOAD at 1 MHz. VCASP follows VDDA poorly (-20 to -26 dB) because the core's current moves about 10 %/V with VDDA, and the error reaches LOAD through the drain junction of the output main. The fold mains were cut from 1000 to 600 um^2 of gate, which keeps the gain sigma estimate at 0.72 % or less, and the path fell to -57.6 dB at ss_1v62_m40.

Fold mismatch
   The fold's 1:1 copy had a ratio sigma of 0.59 % at tt_1v80_27 over 30 samples, nearly all from the mains (the cascodes alone gave 0.015 %), in a deck outside CI with an ideal 46.5 uA sink at X. gm/I of the mains hardly moves with W/L on this model, so the cut came from gate area: 1400 um^2 a side at L = 1.75 um. Longer mains at the old cascodes took the mains close to VDSAT at ss_1v62_m40, which tripled their capacitance from X to PB and cost 0.6 dB of rejection, so the cascodes went to L = 0.25 um, whose lower VSG gives the mains 95 mV over VDSAT. The ratio sigma is now 0.39 % at tt_1v80_27 in the same deck (0.48 % at ss_1v62_m40) and 0.31 % in chain_mc with the mirror extracted on X, the shorter cascodes raise the 1:1 error at ff_1v98_105 from 0.057 to 0.085 % at 46 uA, and the wake at 5 uA slows, because X now carries 12 pF of gate.

Rejection lost with the array extracted
   With the mirror extracted (63 fF on OUT, of which 45 fF to VSS) and an estimated 40 fF at X for the route to the fold, the rejection at 1 MHz fell to 41.0 dB at ss_1v62_m40 (psrr, mirror extracted), below the 42 dB that the design keeps. The fold copies into LOAD the ripple current that X's capacitance to VSS draws. A 150 fF MIM capacitor in series with about 95 kohm now hangs from PB, the output main's drain, which follows VDDA like X, and draws a matching current out of the output side. The resistor rolls the branch off near 11 MHz, where the fold stops copying, because a plain capacitor took the 100 MHz rejection at ff_1v98_105 down to 18.3 dB. The capacitor is about two thirds of X's own, so the branch never over-cancels, and the result holds with the route estimate anywhere from 0 to 80 fF (50.1 to 58.3 dB at ff_1v98_105). Rejection now reads 47.9, 51.7 and 53.3 dB at ss_1v62_m40, tt_1v80_27 and ff_1v98_105 (psrr, mirror extracted).

Rejection hole between 1 and 100 MHz
   The worst rejection from 1 to 100 MHz fell to 20.2 dB near 42 MHz at ss_1v62_m40 (psrr, mirror extracted), with VDDA to LOAD at -20.6 dB at 20 MHz while X followed VDDA within 0.16 dB. X's capacitance to nodes that do not follow VDDA, measured in a deck outside CI as the current that the fold copies into LOAD with no cancellation, was 285, 239 and 218 fF at ss_1v62_m40, tt_1v80_27 and ff_1v98_105, about 200, 166 and 147 fF of it the array's OUT. The fold's pole sat near 16.6, 13.8 and 12.1 MHz, while the poly resistor of the old cancellation rolled off near 11 MHz at every corner, so nothing cancelled the copy between the two. The buffer's own share was small: with LOAD held from a clean source (deck outside CI) VDDA to VOUT read -33.4, -43.6 and -52 dB at its worst. Three attempts were recorded, each as the worst VDDA to VOUT from 1 to 100 MHz at ss_1v62_m40, tt_1v80_27 and ff_1v98_105 (psrr, mirror extracted). A PMOS resistor in the fold's own bias (gate VCASP, from PB), whose conductance tracks the mains' gm, in series with 40 NMOS junction replicas of the array's output cascodes, gave 18.7, 22.8 and 25.0 dB at W = 1 um, 21.6, 25.8 and 25.0 dB at W = 8 um and 23.4, 25.0 and 22.7 dB at W = 16 um, which over-cancels at 100 MHz. One RC cannot follow the fold's response closely enough and leaves about 5 uS of residual. The same branch at W = 8 um with a 2 pF MIM from LOAD to VSS gave 27.6, 28.6 and 28.7 dB, and with 4 pF 31.0, 31.6 and 31.1 dB. The design keeps the PMOS at W = 11 um L = 1 um, 20 replicas with drain and source both on the branch node (no DC path, the same junction and overlap per replica as the array's output cascodes give X), and 4 pF on LOAD, which together with the 4.3 kohm load puts a pole near 9 MHz after the fold. The worst rejection is 31.1, 33.1 and 32.1 dB, the 1 MHz rejection 60.2, 59.9 and 60.3 dB and the 100 MHz rejection 33.7, 37.1 and 35.5 dB at ss_1v62_m40, tt_1v80_27 and ff_1v98_105 (psrr, mirror extracted, fold schematic). The phase margin, the slope and the noise were run again at the same three corners and stay met, and the wake is the next entry.

Slow wake from the cancellation branch
   With the branch of the rejection fix in place, the wake at 100 uA took 1.08 us at tt_1v80_27 against 0.29 us before (wake). LOAD sat 1.2 % low from 0.2 to 1 us after PD fell and then stepped to its level. In power-down VCASP rises to VDDA and turns the branch's PMOS off, so the branch node discharged to about 40 mV, and after the wake it charged by 1.4 V through the PMOS, whose current the output main took from LOAD (a copy of the wake bench outside CI that saves the fold's inner nodes). A small PMOS gated by PD_B now holds the branch node at VDDA in power-down, so that at wake it falls only 0.3 V through the PMOS in its linear region. The wake at 100 uA is 0.49, 0.30 and 0.25 us and at 5 uA 1.57, 1.01 and 0.94 us at ss_1v62_m40, tt_1v80_27 and ff_1v98_105 (wake, mirror extracted, fold schematic), against 0.44, 0.29 and 0.25 us and 1.56, 1.03 and 1.01 us before the rejection fix.

Buffer
------

Unfolded first stage
   With the pair's drains on the mirror load, the first stage gave about 31 dB (gm ro of the L = 0.25 um pair is about 35), and at ff_1v98_105 with 8.6 mV in the pair kept only 0.086 V of VSD, a 15 % error. The pair now drives the sources of the NMOS mirror cascodes (a folded cascode), whose cascodes are fed from cascoded PMOS sources.

Second-stage device too small
   At W/L of 80 the output NMOS sat in deep triode at 8.6 mV, with a stage gain of 0.012 and a 3.7 % error at ff_1v98_105. It is now W/L 400 at L = 0.15 um, with the first stage near 65 dB.

Wake too slow
   Cascodes of L = 1 um put about 0.5 pF on the buffer's own cascode bias, fed by 1.25 uA, and a first stage parked at VSS let VOUT overshoot to 0.5 V, for 0.33 us at ss_1v62_m40. The cascodes are now L = 0.75 um with 5 uA bias branches, and the first stage and its bias lines are held at their operating rails during power-down (0.20 us).

Phase margin moved by the 2 mV check
   At 10 mV the margin moved 1.2 to 1.3 degrees when 2 mV was added at INP, from first-stage poles near 50 to 60 MHz at ss_1v62_m40. The nulling resistor was raised to 7.5 kohm, whose zero adds lead, and the move is now below 0.3 degrees.

Buffer offset
   The buffer's offset sigma was 2.89 mV over 30 samples at tt_1v80_27 (offset, schematic). Referring each device's threshold sigma to the input by its gm over the pair's gm, the PMOS top sources of the folded cascode gave 2.15 mV (W 5, L 0.5 um, so 3.7 mV of threshold sigma), the input pair 1.51 mV and the NMOS bottoms 0.78 mV. The kit's mismatch model has no beta term, so the threshold is all there is. The top sources are now W 67, L 2.5 um (0.34 mV), and the offset reads 1.69 mV on the schematic and 1.71 mV with the mirror extracted (offset), against a target of 0.7 mV. Three attempts were recorded. Four times the area on the pair, the top sources and the bottoms gave 0.61 mV, but the front end's phase margin fell to 10.8 degrees at ff_1v98_105, because the pair's capacitance lowers the folding-node pole into the mirror pole. Twice the pair's area with longer bottoms gave 1.20 mV, with 48 to 51 degrees of margin but a 2.2 degree move under the 2 mV check and a slower wake. The top sources alone gave the 1.69 mV that was kept. The Miller network cannot buy the margin back (2 pF costs 1.9 dB of rejection at ss_1v62_m40). Below about 1.5 mV the pair itself must grow about five times, so the target needs the trim that is planned for the load, or chopping, and it stays a stretch row.


First drawing of the buffer
   A first drawing of the buffer in device rows passed its own DRC and LVS, but with it extracted the worst rejection from 1 to 100 MHz fell to 26.8, 22.0 and 25.6 dB and the phase margin at ff_1v98_105 to 53.2 degrees, against 30 dB and the 55 degrees that the drawn buffer must keep (psrr and stability, mirror, fold and load extracted, bias schematic). The schematic with its devices split into the drawn fingers and no wiring already gave 29.5 dB at ss_1v62_m40, so part of the loss comes with the fingers' model bins, and most of the rest with coupling from nets that carry VDDA's ripple (IBIAS, VCASP, PD_B, the CAL and code inverters' outputs, the trim groups) to quiet nodes. Keeping those apart took ss_1v62_m40 from 18.5 to 22.0 dB. The phase margin lost 3.9 degrees to the folding nodes' wiring, 2.3 to stage1 and 2.3 to the tail. That drawing was not taken into the design, and the buffer stays schematic until both figures are met.

Wake at every input
-------------------

Clamp released five times
   At 5 uA and ss_1v62_m40 (wake bench) CLAMP closed again five times before it stayed open near 4.7 us after PD fell. Each time SENSE neared its level, the channel charge that the cascodes took pulled VCASN down by about 0.15 V, and the detector clamped the sense node again. One NMOS now holds the detector low from the first release until PD rises, so the clamp opens once per wake and RDY rises once.

Replica currents several times off
   The first fold replica took its current as a small difference of two PMOS copies, and a 0.42 um wide PMOS carried 0.34 uA where its width ratio gave 0.09 uA, so the replica level sat 170 mV high (wake bench, ss_1v62_m40). Ratioed devices are now at least 4 um wide, and the replica carries half of a 2:1 pair.

Level shift against its sensing device
   At L = 0.15 um the level shift and the sensing device of the hold disagreed by 60 mV, because their drains sit 0.3 to 0.45 V apart and DIBL made up the rest (wake bench, ss_1v62_m40). Both are now L = 0.5 um, with the sensing device's width set to the ratio that its PMOS feed really gives.

No headroom for a follower at ss_1v62_m40
   X sits at 0.60 V there with a PMOS VSG near 1.0 V, so a PMOS follower on X, or any source referred to VBP in series with the SENSE source, ran out of voltage (wake bench). The fold side of the hold takes its current from a PMOS mirror in weak inversion, and the SENSE source has no limiter.

Bias overshoot at wake
   The start-up injector holds VBP at 0.19 V, against 0.32 V settled, for about 0.2 us after PD falls at ss_1v62_m40, and the replicas read low, so the hold stopped X below its operating point (wake bench). HOLD now waits for the injector's node ST to fall, and the replica sits further above X's operating point.

SENSE overshoot
   SENSE overshot its level by up to 109 mV at ff_1v98_105 (wake bench), because the pre-bias source's control node rose on 0.3 uA and its replica had not settled at the release. The sensing current is now four times larger.

Power-down current of the hold
   The first hold drew 23 uA in power-down at tt_1v80_27 (supply bench), because a node parked high met a PMOS mirror whose gate was parked low. Every node of the hold is now parked low.

Larger wakes lengthened
   With the hold's sink on until its timer ended the window, X was pulled down for too long and the 100 uA wake took 0.48, 0.69 and 0.36 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 (wake bench). A detector of unit size on SENSE now ends the window as soon as a unit carries the density of about 27 uA in, so the 100 and 200 uA wakes do not wait for the timer.

Rejection through the hold's bias
   The supply budget missed its whole chain by 0.12 dB at 100 MHz (tests/test_budget.py), because VDDA's ripple reached VBP through the hold's switched node and the gate of its core-current copy. Grounding that copy's well instead cost 1.1 to 1.5 dB at 1 MHz (psrr). The switched node is now grounded outside the window, and the copy is four times smaller with its well on VDDA.

Sink of the hold could not turn off
   The first hold pulled X about 160 mV below its operating point at ff_1v98_105 (wake bench), because the gate of its sink device could not fall below X, which sits near 1.29 V there. The first replica also stopped X about 60 mV below its final value at tt_1v80_27, and only the drop across the hold's switch kept X up. The sink is now switched off by a current comparison at a gate referred to VSS: the replica's current, read from X through a switch of its own, is taken four times from the sink's diode feed, so the sink falls to zero at the replica's level whatever the level of X.

Hold loop oscillated
   When the replica read X through the sink's own switch, the switch's drop under 50 uA turned the sink off early, X came down in steps, and it was still 0.2 V high when the window ended, for 1.69 us at 5 uA at tt_1v80_27 (wake bench). The replica now has a transmission gate of its own that carries no sink current.

Slow sensing node of the hold
   X overshot 140 to 170 mV below its final value at tt_1v80_27 and ff_1v98_105 (wake bench), because the large drain of the first W 200 replica charged from zero while X fell at about 10 mV/ns. The replica is W 50 with a small diode at its drain, pre-biased at a quarter of the feed.

Sink strength against the corners
   A sink at 25 times the feed overshot X by 39 mV at ff_1v98_105, where the core runs high at wake, and half that left X 108 mV high at ss_1v62_m40 when the window ended (wake bench). The sink is 12.5 times the feed, and the 5 uA wake at ss_1v62_m40 takes about 1.5 us, because the mirror finishes the approach there.

Detector current in power-down with the input flowing
   With 100 uA flowing into IIN during power-down, the weak sense clamp lets SENSE rise to 0.55 V at ss_1v62_105, which turned on the window's detector against the pull-up that parks its node high, and VDDA drew 2.02 uA (modes, run at the crossings by make corners). The supply bench had not shown it, because it powers down with zero input. An NMOS switch opened by PD now sits in series with the detector, and the figure is 0.005 uA there.

Calibrated mode
---------------

Open Miller branch turned itself back on
   With the Miller switch open and its far node left floating, that node followed OUT down to -0.39 V, the NMOS switch conducted again, and CMP had not decided 10 us after the overdrive step at ss_1v62_m40 (cal_decision). An NMOS now grounds the node while CAL is high, and the decision takes 2.2 us.

First stage ran away in the low decision
   With CAL high and OUT low, the first stage kept climbing (0.92 V and rising at 0.03 V/us after 10 us), so the next 0.1 mV decision would have had to pull it back on about 13 nA (cal_decision, ss_1v62_m40). A diode from the first stage to OUT, switched in by CAL, now holds the first stage near its trip point while OUT is low, and is off at the trip. The decision from a fully settled state without the diode was not measured.

Trim steps blurred by the solver
   With ngspice's default tolerance, VOUT - LOAD carried about 0.2 mV of solver error, and the trim steps read 0.20 to 0.51 mV for currents that were exact (trim, tt_1v80_27). The trim deck now runs at a relative tolerance of 1e-6, and its steps are even to 1 %.

Leakage of the code logic
   With L = 0.15 um, the nine logic gates that stay powered raised the power-down current from 0.004 to 0.16 uA at ff_1v98_105 (supply). They are L = 0.5 um, and the figure is 0.009 uA.

Miller switch off at wake
   With the Miller switch an NMOS alone, the 100 uA wake took 0.50 us at ss_1v62_m40 against 0.44 us before the calibrated mode (wake bench). In power-down stage1 is held at VDDA, and an NMOS with its gate at VDDA is off there, so the first stage slewed with the compensation cut off until stage1 came down. A PMOS beside it, gated by the inverse signal, makes the switch a transmission gate, and the wake reads 0.439 us again. Removing the trim network, the CMP read-out or the feedback switches, each in turn on a copy, had left the 0.50 us unchanged.

Miller switch carried the supply's ripple
   With the calibrated mode's switches in, the worst rejection from 1 to 100 MHz at ss_1v62_m40 fell from 21.0 to 19.5 dB and the 100 MHz rejection from 36.8 to 30.8 dB (psrr, mirror extracted). Removing the trim network, the CMP read-out or the feedback switches on a copy changed little, and removing the Miller switch brought back 21.1 and 40.2 dB. Its NMOS gate came straight from VDDA, and its PMOS had its well on VDDA. The NMOS gate is now driven through about 95 kohm with 200 fF to VSS, and the PMOS well sits on stage1. The figures read 20.2 and 34.3 dB, and the wake, phase margin and decision time did not move.

Internal CAL net joined the CAL pin
   The gated calibration signal inside the buffer was named cal, and ngspice folds case, so it was the CAL pin itself. With PD and CAL both high, the gate that should have held the switches in their normal state drove the pin against the bench's driver, and VDDA drew 47 uA at tt_1v80_27 and 74 uA at ff_1v98_105 (modes). The net is now cal_on, and the figure is 0.005 uA at ff_1v98_105. Every row with CAL low had passed, because the gate and the driver then agreed.

Overdrive in series with INP
   A source in series with the buffer's INP pin moves both gates in CAL, since the short switch ties the inverting gate to that pin, so it gives the comparator no overdrive. The cal_decision deck instead injects the pair's equivalent current at the first stage's folding node, scaled by the pair's transconductance measured in closed loop at the same corner.

Calibrated chain spread at 100 uA
   After the search, VOUT's error at 100 uA had a sigma of 0.621 % over the sign-off's 30 samples at tt_1v80_27 (cal_search, mirror extracted), just over the 0.6 % target. The search leaves about 0.05 mV of residual offset, 0.025 % at 100 uA, and the rest is the mirror's and the fold's gain spread, which over 300 samples of chain_mc read 0.33 % and 0.38 %. Three attempts were recorded, each with ``signoff sim`` on a copy of the design. Fold mains 1.5 times larger (twelve fingers a side) gave 0.467 % with the first hold of X, but with the present hold, tuned to the eight-finger fold, the 5 uA wake at ss_1v62_m40 took 3.23 us. The same fold with the hold's replica and sink scaled by 1.5 gave 1.97 us there, and lengthened the 100 uA wake from 0.290 to 0.328 us at tt_1v80_27 and from 0.246 to 0.277 us at ff_1v98_105. The fold was kept. After the Miller switch and the detector were mended, the same seeds gave 0.587 % (the sign-off run of .ci/run), although neither change touches the mirror or the fold: the ratio spread of the same 30 samples moved from 0.316 to 0.379 % between the two runs as well. The 30-sample figures therefore move by about a tenth with changes elsewhere in the netlist, which suggests that each device's draw follows its place in the netlist. That was not checked further. With 0.51 % expected from the 300-sample spreads, the row holds with little margin.

Search clock too fast for the mixed-signal run
   The first cut of aurim_cal ran at 10 MHz with 40 clocks a bit. Every clock edge is an event that the analog solver must land on, so the mixed-signal search took 10,500 time points and 32 s a run at ss_1v62_m40 (cal_mixed). The fault that sets the bits LSB first runs that row's 15 samples one after another, about 8 minutes of CI. At 2 MHz with 10 clocks a bit, the bit is 5 us instead of 4 us, the time left for CMP after the synchronisers is 3.75 us in both cases, and a run takes 12 to 15 s with the same code and residual (-0.1306 mV at ss_1v62_m40). A time step limit of 100 ns in place of 20 ns changed no figure.

Mixed-signal guard on the input current
   The mixed-signal deck first refused a run whose input lay more than 10 % from 10 uA, and at ff_1v98_105 the bench's sense device gave 11.29 and 11.01 uA in samples 2 and 3, so the row read 1000 mV there although the search had ended at -0.012 and +0.020 mV (cal_mixed). Trimming the reference in an operating point before the transient, as cal_search does, left the logic unloaded: ngspice printed "mismatched XSPICE/co-simulator input counts: 6/0", because d_cosim loads the compiled logic only once a run, and every code stayed at 0. The guard now allows 20 %, which still refuses a macro that carries no current, and the search at ff_1v98_105 runs at 10.7 to 11.3 uA.

Comparison read as a redirection
   In the mixed-signal deck's control block, ``let code = code + 2 ^ $bit * (level > $half)`` failed and left a file named ``0.9)`` in the run folder, because ngspice's control language reads ``>`` as an output redirection. The deck now compares with ``gt`` and ``lt``.

Model
-----

Mirror term off at ff_1v98_105
   The mirror term first took OUT's conductance near X, and missed the transistors by 0.048 % at ff_1v98_105, because the conductance grows towards SENSE (0.375 %/V near X, 0.451 %/V halfway). It is now taken halfway between SENSE and X, and the term agrees within 0.008 % (model bench, mirror extracted).

Buffer bench on an ideal bias
   buffer_dc took IBIAS from an ideal source set by supply, which gave the buffer 0.7 times its real bias at ss_1v62_m40 and an error of 0.533 % at 8.6 mV. With IBIAS from aurim_bias the error reads 0.259 %, so the bench now runs on the real bias, as every block bench that the model reads does.

False supply paths from a split supply
   Rippling the fold's VDDA alone gave a fold path of -40.5 dB and a bias path of -42.9 dB at 1 MHz (tt_1v80_27), nearly opposite in phase, which added to the true -51.8 dB. VCASP is a gate bias referred to VDDA, so the fold's cascodes saw the whole ripple. The fold's ripple is now taken together with an injection at its VCASP pin, and the VCASP path counts only the part of VCASP's ripple that differs from VDDA's. The injection was first written with the wrong polarity, which negated the VCASP transfer.

Input trim at 5 uA
   One trim step of the ideal input left 5.27 uA in the budget's decks at 5 uA, because the leak through the sense node moves with SENSE, and the decks refused their operating point. The trim now repeats two or three times.

Ratio spread without degeneration
   Taking each bottom at a fixed drain gave a spread of 0.353 % against 0.328 % over 300 samples (run outside CI). The cascode degenerates each bottom by G/(G + gds), 0.970 at tt_1v80_27, and with that counted the budget reads 0.343 %.

Mirror array layout
-------------------

Overlapping implant boxes
   The first drawing gave 70 npc.2 errors in the kit's KLayout deck, because each pair of bottom-gate contacts had its own npc box and the two overlapped. One npc box now covers both contacts.

OUT too heavy
   OUT first came to 100.5 fF (68 fF to VSS, 10.6 fF to SENSE, 17.2 fF to VCASN), because its tracks ran about 120 um past the last output unit to a trunk on the right, and 12 um wide drain pads sat 0.16 um from the VCASN strap and under the SENSE track. A met3 link next to the centre now joins the three OUT tracks, each drain is strapped in li1 along the unit with a 1 um met1 finger, and the rows are 8.5 um apart instead of 7.5 um. OUT now has 63.3 fF, 44.9 fF of it to VSS and 7.3 fF to SENSE (make pex).

Via enclosure on the OUT pad
   via.5a and m2.5 failed in both decks on the OUT pad, which was too small for its vias. The pad is now 0.8 by 0.7 um.

Net names follow the labels
   The extraction names each middle net after the label text drawn on it, not after the schematic. With two labels traded on a copy of the GDS, LVS still matched and the output stack's middle net took a reference unit's name. A wrong label therefore passes every check, so the label is drawn by the same call as its stack, and the gradient command takes only the label's position and reads the group from the cascode's connection.

Fold layout
-----------

Rejection lost to the drawn fold
   With the fold first drawn and extracted, the worst rejection from 1 to 100 MHz fell to 28.9 dB at 50 MHz at ss_1v62_m40 (psrr, fold and array extracted, against 30.7 dB with the fold's schematic). PB had 176 fF to VDDA, because each finger's drain sat 0.27 um from the next finger's source, and the output cascode passes PB's ripple into LOAD. Every second finger is now mirrored so that drains face drains, the drain columns carry met1 only at their via, and the well no longer runs under the PA and PB trunks. PB now has 46 fF to VDDA and the figure reads 30.1 dB at ss_1v62_m40.

Filter coupled through its bottom plate
   Magic couples the MIM capacitor's top plate to whatever lies below its met3 bottom plate. Over the hold's PMOS rows that gave LOAD 2.5 fF to VDDA, which at 50 MHz costs about 0.1 dB of rejection at ss_1v62_m40. The filter now lies below the device rows over no other net.

Replica junctions counted twice
   XCX has drain and source on PBC. In the extracted netlist each XCX drain carries its own area and one device carries the whole of PBC's area again, 216 instead of 144 um^2, and the gate beside each contact adds 44 fF from PBC to VSS. The cancellation branch then drew more than X's copy, and with 20 replicas the rejection at 1 MHz read 46.2, 47.1 and 47.6 dB at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 against the 45 dB that the design keeps (psrr, fold and array extracted). The replicas were sized again on the extraction, each count drawn and extracted with the 4 pF filter: 16 gave 51.0, 53.5 and 52.0 dB at 1 MHz and 33.0, 30.2 and 33.0 dB as the band's worst, 12 gave 62.8, 59.1 and 61.9 dB and 34.0, 30.4 and 33.5 dB, and 10 gave 66.1, 53.7 and 74.7 dB and 34.3, 30.6 and 33.7 dB. The fold keeps 12. The band's worst at ss_1v62_m40 lies near 50 MHz, where VDDA to LOAD is already 34 dB down and the buffer's own path adds to it, so the filter went from 4 to 5 pF, which gave 35.3, 30.9 and 34.6 dB (psrr, same runs).

Gradient below the printed digits
   The fold's common-centroid pattern leaves a shift under 1e-6 of its ratio, below the six digits that ngspice's echo prints, so every gradient case read the nominal ratio. Each case now prints a rounded reference and its own deviation from it in parts per 1e9.

Benches
-------

Shared bench diode
   The stability bench first fed both Middlebrook twins from one reference current, but each sense-source instance carries its own diode, so each twin got half the current and the three levels came out at 5, 100 and 200 mV instead of 10, 200 and 400 mV. Each twin now has its own reference source.

Noise analysis aborted
   ngspice stopped the .noise analysis with a convergence message when its input source had no AC value. The input source now carries ``ac 1``, and the integrated noise is read from the plot that the analysis leaves current, since the plot's number depends on earlier analyses.

Gradient deck lost the kit's delvto
   The kit's delvto of each unit was read into vectors, which belong to the plot of one operating point, so every case after the first added its shift to nothing and all cases read the same ratio. The values are now kept as control variables.

Dead bias from a .nodeset
   A .nodeset at the off rails, with the start-up branch disconnected, does not hold the beta multiplier at zero: ngspice's operating point still finds the running state. The benches' guard is shown instead with PD held high (tests/test_dead_bias.py), and the .nodeset case stays as a listed miss.

Integration method lost after reset
   The transient decks set ``option method=gear`` inside their control blocks, but ``reset`` after ``alterparam`` rebuilds the circuit from the netlist, so every run after the first used trapezoidal steps. At ss_1v62_m40 the wake deck's input current then alternated between 99.7 and 100.3 uA every 5 ns until the end of the run, and VOUT ended 0.34 % low. Every transient deck now carries ``.option method=gear`` in its netlist, and the wake deck's final error at 100 uA reads -0.04 % (wake at ss_1v62_m40, schematic). The supply, start-up and block transients moved by less than their last printed digit.

Wake input below its row
   The wake deck ran at 97.5 uA, because the bench's sense device delivers a little less than its reference. It now trims the reference with PD low, as the rejection deck does, and reads 99.98 uA.

Slow wake at 5 uA
   At 5 uA the fold's gate capacitance at X charges from only 2.3 uA. With the first fold (600 um^2 a side) VOUT settled in 4.07 us at ss_1v62_m40, and with the larger mains that cut the fold's mismatch it had not settled by the end of a 6 us run. The wake deck now runs 16 us at 5 uA, and reads 6.33 us at ss_1v62_m40 (wake, mirror extracted). The wake row is stated at 100 uA, where VOUT settles in 0.44 us, so the 5 uA figure is printed for information. A boost current at X during wake, like the one on VCASN, would shorten it.

ngspice control-language traps
   Several control blocks failed in the same ways. A vector made after one ``op`` is gone after the next, so values that must survive are kept as control variables. ``alter`` before ``reset`` is lost when the circuit is rebuilt, so held levels use ``alterparam``. ``set tag = 1mhz`` reads as the number 0.001, and ``if $side = low`` reads ``low`` as a vector, so names start with a letter and levels are written out. Plots of every kind share one numbering, so the noise density is taken with ``setplot previous`` right after the analysis. When stdout and stderr are merged, gmin-stepping notes cut lines of the per-device noise listing, so the budget parses stdout alone.

signoff sim and the tt-only row
   ``signoff sim --corner`` judges transresistance_typical at every corner named, where the sign-off holds it at tt_1v80_27 only, and runs sampled rows at every corner named. make pex therefore runs the transfer at tt_1v80_27 only, and make datasheet runs each row at its own corners. ``signoff sim`` also exits with an error when a row's figure is not printed, so the linearity sweep prints every row's figure.

Layout file changes from run to run
   make layout writes a GDS whose bytes differ on every run, while the extracted netlist does not. make datasheet therefore checks that its runs and the sign-off's used the same extracted mirror, not the same GDS.

Every operating point from scratch
   signoff runs ngspice in HSPICE compatibility, where a DC sweep solves each point from scratch instead of from the point before, and the direct Newton start fails at every point of the macro. A PMOS current source into a Sooch cascode stack alone shows it (a deck of three devices, tt_1v80_27), while the same source into a diode or a resistor converges, and so does the stack with an ideal current source. Each point then falls back on dynamic gmin stepping. A .nodeset of every node at a known solution made the direct start converge, but no small set of nodes did, and a .nodeset cannot follow the sweep. The transfer deck now skips the direct start and steps gmin in five spice3 steps and then the sources (``.option noopiter gminsteps=5``), which takes the ss_1v62_m40 sweep from 226 to 132 s with VOUT within 0.4 uV of the former run at every point. Source stepping alone (``gminsteps=0``) moved VOUT by up to 71 uV, and in the trim deck, at a relative tolerance of 1e-6, both source stepping and spice3 gmin stepping failed and fell back on a transient operating point, so the trim and sign decks only skip the direct start (158 to 134 s at tt_1v80_27, the same offsets to the printed digit). Stepping the codes in one transient in place of 128 operating points took 110 s and differed by up to 1.9 uV, and was not kept.

Sign fault run too long for CI
   The planted fault that steers the DAC's sign path the wrong way was judged on trim_step_min, whose bench steps 128 codes, and a fault's run takes its row's corners one after another, about 470 s. The fault is now judged on trim_sign_step, a bench of three codes across the sign, where the fault reads -0.159 mV at tt_1v80_27 against at least 0.1 mV. trim_step_min still gates every corner and fails under the same patch, since the sign step is one of its steps.

Model fault patch out of date
   Once the model took an optional offset for the calibrated figures, the planted fault that flips the buffer term's sign no longer applied, since its context lines had changed, and the sign-off's fault check stopped with "1 out of 1 hunk FAILED" on a clean clone. The patch is written again against the present model. On a copy it fails buffer_term_diff at ff_1v98_105 (0.069 % against 0.03 %) and low_current_diff at tt_1v80_27 and ff_1v98_105, as before.

