AURIM datasheet
===============

AURIM is a current-sense front end for the power-gating controller of a processor on SKY130. It takes the 5 to 200 uA current from the replica sense device of a power-gated domain's header and returns 2.0 kohm times that current, 10 to 400 mV, to drive the sampling capacitor of the chip's ADC.

The input current sinks into the sense node of a low-voltage cascode NMOS mirror. The mirror is an array of interleaved unit transistors, 21 units and a half-width unit on the reference side against 10 on the output side, so it divides the input by 2.15. Its output is copied by a cascoded PMOS 1:1 fold into a 4.3 kohm res_high_po load, and a two-stage Miller buffer copies the load's voltage to VOUT. The gain is set by the mirror's ratio and the load's value, so it holds while the processor's logic shakes VDDA. A beta-multiplier bias with its own start-up feeds the cascodes and the buffer, and PD stops every current.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Type
     - Description
   * - IIN
     - input, current
     - Sense current, 5 to 200 uA, sunk into the sense node. The node sits at one NMOS VGS above VSS (0.4 to 0.9 V over the corners), so the sense device must keep its headroom down to that level.
   * - VOUT
     - output, analog
     - 2.0 kohm times IIN, 10 to 400 mV, for a capacitive ADC input of 2 pF.
   * - PD
     - input, digital
     - High powers the macro down. 1.8 V CMOS level from the controller.
   * - VDDA
     - supply
     - 1.62 to 1.98 V.
   * - VSS
     - ground
     -
   * - CAL
     - input, digital
     - High opens the buffer's loop for the offset search. VOUT is not valid while CAL is high. Ignored while PD is high.
   * - CMP
     - output, digital
     - High when the buffer's offset at the present code is positive. Low in power-down.
   * - RDY
     - output, digital
     - High once the bias runs and the sense clamp has opened after PD fell. Low in power-down.
   * - OT0 to OT6
     - input, digital
     - Offset-trim code in two's complement, OT6 the sign. Code 0 adds no trim current. Static outside a search.

Instantiate the macro as ``Xaurim IIN VOUT PD VDDA VSS CAL CMP RDY OT0 OT1 OT2 OT3 OT4 OT5 OT6 aurim`` after ``.include spice/aurim.spice``. Tie CAL low and OT to code 0 if the calibrated mode is not used. The curves and tables of the section Calibrated mode come from runs of the present design. The other curves and tables come from the runs that the run table names, made before the wake at every input and the calibrated mode were added, and were not drawn again since. ``make datasheet`` draws them all again.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - VDDA
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 105
     - C
   * - IIN
     - 5
     - 200
     - uA
   * - Load on VOUT (capacitive)
     -
     - 2
     - pF

The figures below were simulated with the input fed through a PMOS sense device of W 100 um and L 0.5 um from a domain supply equal to VDDA, with the PD signal from a sky130_fd_sc_hd__buf_2 driver and with 2 pF of MIM capacitance on VOUT. No resistive load on VOUT was simulated.

Operation
---------

With PD low and the bias running, VOUT follows IIN with a transresistance of 2.0034 kohm at tt_1v80_27 and 100 uA. Before trim, the transresistance follows the load's sheet resistance, which moves it by about 10 % at the slow and fast corners (2.198 kohm at ss_1v62_m40 and 1.799 kohm at ff_1v98_105). The slope error, which the specification judges against the load's own simulated value, stays within 0.21 % at every corner.

Powering down and waking
~~~~~~~~~~~~~~~~~~~~~~~~

When PD goes high the bias, the fold and the buffer turn off, the buffer pulls VOUT to VSS, and the sense node is clamped. The macro then draws 0.0039 uA from VDDA at ff_1v98_105. When PD falls, the bias starts in about 0.5 us, the clamp on the sense node is released once the cascode bias is up, and VOUT settles within 1 % at 100 uA in 0.44 us at ss_1v62_m40. At 5 uA the fold's 12 pF of gate at node X charges from 2.3 uA, so VOUT takes 6.3 us at ss_1v62_m40 and 3.7 us at tt_1v80_27. Allow for that time before you sample a small current after a wake.

Loading VOUT
~~~~~~~~~~~~

The buffer is stable with 2 pF on VOUT, with a phase margin of at least 61.9 degrees at every corner and output level. It was designed and simulated only for a capacitive load. Its output stage sinks through a wide NMOS and sources about 40 uA at tt_1v80_27, so keep DC loads off VOUT.

Gain and offset
~~~~~~~~~~~~~~~

The macro does not trim its gain. The absolute transresistance carries the load's process spread and temperature coefficient, which the controller corrects from its ADC codes. Each part also carries the buffer's input offset, which weighs most at small currents. The calibrated mode measures the offset and cancels it with a 7-bit trim code, as the next section describes.

Calibrated mode
---------------

While CAL is high and PD is low, the buffer's feedback from VOUT is broken, its two inputs are tied to LOAD, and its Miller branch is opened, so that its two stages work as an open-loop comparator. CMP then gives the sign of the buffer's offset at the code on OT0 to OT6. The search logic, aurim_cal, is a block of standard cells on the processor's always-on 1.8 V supply. It sets the code one bit at a time from CMP, MSB first, and when CAL falls the loop closes with the code held. Both inputs of the buffer see LOAD during the search, so the offset is found at the common-mode level of the current that flows at the time.

When to search
~~~~~~~~~~~~~~

Search once after power-on, when RDY is high, and again whenever the die temperature has moved by 20 K or more since the last search. The trim step follows absolute temperature, so a code found at one temperature leaves part of the offset at another, about 7 % of it for 20 K. Do not search at every wake. aurim_cal holds its code while the macro is powered down, so the offset stays trimmed as soon as the macro wakes.

VOUT is not valid during a search. CAL is high for 37 us, and after CAL falls VOUT needs the exit settling time given under Figures at three corners to come back within 1 %. aurim_cal raises DONE 2 us after CAL falls, which is longer than the exit settling at every corner, so VOUT is valid once DONE is high. A search takes 39 us from the first clock edge after START to DONE. With START 0.25 us before a clock edge it took 39.25 us from START to DONE (cal_mixed, 5 samples at each corner, mirror extracted).

Logic ports
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Search clock, 2 MHz.
   * - RST_N
     - input
     - Active-low reset, asserted asynchronously and released synchronously to CLK. It sets the code to 0 and CAL, DONE and BUSY low.
   * - START
     - input
     - Synchronous to CLK. A rising edge starts a search when the logic sees RDY high and PD low. A rising edge at any other time, or during a search, is ignored.
   * - CMP
     - input
     - From the macro's CMP, through a two-stage synchroniser.
   * - PD
     - input
     - The power-down signal that also drives the macro's PD, through a two-stage synchroniser. High refuses START and aborts a search.
   * - RDY
     - input
     - From the macro's RDY, through a two-stage synchroniser. Low refuses START, and a fall aborts a search.
   * - CAL
     - output
     - To the macro's CAL. High from the clock edge that takes START until the last bit is decided.
   * - OT[6:0]
     - output
     - To OT0 to OT6. Trim code in two's complement, OT6 the sign. Outside a search it holds the last good code, which is 0 after reset.
   * - DONE
     - output
     - Rises when a search has ended and stays high until the next search starts. Stays low after an abort.
   * - BUSY
     - output
     - High from the clock edge that takes START until DONE rises or the search aborts.

An abort drops CAL and BUSY, puts the last good code back on OT and leaves DONE low. Start a new search once RDY is high again.

Timing
~~~~~~

.. image:: datasheet/search_timing.png

The search of mismatch sample 1 at tt_1v80_27 with 10 uA in, with aurim_cal in d_cosim driving the transistor-level macro (cal_mixed, mirror extracted). PD falls at 0.5 us and START rises at 3 us. At the next clock edge the logic raises BUSY and CAL and tries code 0. Each later trial moves the code by 32, 16, 8, 4, 2 and 1 in turn, up when CMP was low and down when it was high, so the code goes 0, 32, 16, 8, 12, 10 and 9. The last decision keeps 9, where a high CMP would have left 8. VOUT swings between the rails while the loop is open and returns to LOAD after CAL falls.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter of aurim_cal
     - Value
     - At 2 MHz
   * - Clocks a bit (BIT_CLOCKS)
     - 10
     - 5 us
   * - Clocks added before the first decision (ENTRY_CLOCKS)
     - 4
     - 2 us
   * - Clocks from CAL falling to DONE (EXIT_CLOCKS)
     - 4
     - 2 us
   * - CAL high, ENTRY_CLOCKS plus seven bits
     - 74 clocks
     - 37 us

CMP passes a two-stage synchroniser, so it must decide within BIT_CLOCKS less two and a half clocks of a new trial code, 3.75 us at 2 MHz, which is more than the decision times under Figures at three corners for a step from 0.1 mV on the other side of the trip. A trial that follows one far on the other side, as most trials of a search do, decides more slowly, so keep a margin over these figures when you raise the clock. The logic's testbench holds this with a comparator model that decides in 3.75 us. If you clock aurim_cal faster, raise BIT_CLOCKS so that this still holds, and keep EXIT_CLOCKS longer than the exit settling.

Offset after the search
~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/search_residual.png

The buffer's offset at 10 uA in each of the 30 fixed-seed mismatch samples of cal_search at tt_1v80_27 (mirror extracted), before the search and after it with the loop closed at the code found. cal_search runs the same successive-approximation search on the transistors, with each decision an operating point. The search ends at the highest code at which CMP still reads a negative offset, so the residual lies within about one trim step and is negative on average.

Figures at three corners
~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet/calibration.rst

The calibrated chain's spread is VOUT's error against IIN times each sample's own load value over 2.15. What is left after the search is the mirror's and the fold's gain spread, a single factor that the controller takes out with its gain correction.

Transresistance against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet/temperature.rst

The controller corrects the gain with one measurement of a known current at a known die temperature. At any other temperature it scales that gain by the ratio of the table's transistor figures at the two temperatures. Against 27 C the transresistance moves by -2.1 % at -40 C and by +3.4 % at 105 C at tt, and the change differs by about 0.1 % between the three processes, so one curve of the change serves every part. The model agrees with the transistors within 0.01 % at every point.

Runs
~~~~

.. include:: datasheet/calibration_runs.rst

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project's own sign-off at each corner where it is judged, from the extracted mirror array and from the schematic side by side. The extracted figures come from ``signoff run signoff/aurim.toml``, where the mirror array is simulated from its extraction and every other block from its schematic. The schematic figures come from ``signoff sim`` with ``--schematic`` on the same benches, where the mirror carries no wire capacitance. The runs are named in the table's own heading.

.. include:: datasheet/table.rst

Curves
------

The curves are drawn by ``make datasheet`` from signoff runs that it starts itself. doc/datasheet/runs.rst names the run behind each picture, with its date and netlist.

Transfer
~~~~~~~~

.. image:: datasheet/transfer.png

VOUT against IIN at the three corners, and its error against IIN times the load's own simulated value over 2.15. The error rises below about 10 uA, where the buffer's offset and loop gain weigh most, and stays within 0.51 % from 5 to 200 uA.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: datasheet/psrr.png

Rejection of VDDA ripple at VOUT with 100 uA in. At 1 MHz it is 47.9 dB at ss_1v62_m40, the worst corner. Between 1 and 100 MHz it dips to 21.2 dB near 22 MHz at ss_1v62_m40 (26.0 dB at tt_1v80_27), where the fold no longer copies the feedthrough at X and the VCASP path takes over. Keep VDDA ripple in that band low, or sample away from it.

Output noise
~~~~~~~~~~~~

.. image:: datasheet/noise.png

Output noise density at 100 uA. Integrated from 1 kHz to 1 MHz it is 50.8, 53.1 and 47.0 uV at tt_1v80_27, ss_1v62_m40 and ff_1v98_105. The buffer gives about half of the noise power, then the mirror and the fold.

Wake
~~~~

.. image:: datasheet/wake.png

VOUT after PD falls at 5, 100 and 200 uA, as a percentage of its final value. A dot marks the time at which VOUT stays within 1 %.

Mirror matching and gradient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/mismatch.png

The mirror ratio of each of 30 fixed-seed mismatch samples at tt_1v80_27, from the extracted array (sigma/mean 0.408 %).

.. image:: datasheet/gradient.png

The ratio shift under a threshold gradient of 1 mV per unit pitch, for each direction and sign at the three corners.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/linearity.png

The model's VOUT error against the transistors' from 5 to 200 uA at the three corners (make linearity).

Model
-----

``python -m aurim.model --iin 1e-4 --vdd 1.8 --temp 105`` prints the slope error, output noise and supply rejection at any point of the operating range, each marked as coming from the model. It runs the block benches at that point in about 20 s. The model builds VOUT from the mirror's systematic error, the fold's 1:1 error and the buffer's gain error, each from a block bench with its real neighbours, and the budget adds the blocks' noise in power and the supply paths in amplitude and phase.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench, mirror extracted)
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_105
   * - Model slope error at 100 uA
     - 0.078 %
     - -0.071 %
     - 0.259 %
   * - Model slope against the transistors'
     - 0.003 %
     - 0.022 %
     - 0.060 %
   * - Model against transistors at 5 and 10 uA, worst
     - 0.020 %
     - 0.011 %
     - 0.026 %
   * - Output noise, model
     - 50.84 uV
     - 53.13 uV
     - 47.06 uV
   * - Rejection at 1 MHz, model
     - 51.80 dB
     - 47.88 dB
     - 53.43 dB
   * - Ratio spread, model
     - 0.343 %
     - 0.399 %
     - 0.293 %

The model's block benches run the same subcircuits as the transistor benches, so the close agreement shows that the model's terms are complete and correctly combined, not an independent prediction. Its ratio spread comes from the kit's threshold mismatch alone and is compared, not fitted, with mirror_mc (0.408 % over 30 samples at tt_1v80_27). ``make linearity`` sweeps the model against the transistors from 5 to 200 uA, and the largest disagreement is 0.026 % at 5 uA at ff_1v98_105.

Mismatch
--------

Over 30 fixed-seed mismatch samples at tt_1v80_27 (chain_mc and offset, mirror extracted), the spread of VOUT against each sample's own load value is 1.13 % at 100 uA and 8.7 % at 10 uA. The buffer's offset (1.71 mV sigma) gives most of it, then the mirror's ratio (0.41 %) and the fold's 1:1 copy (0.31 %). The project's stretch targets of 0.7 % and 4 % are not met, because the offset target of 0.7 mV would need an input pair about five times larger, which costs the buffer's phase margin at ff_1v98_105. The calibrated mode takes out the offset. The load's own value spreads by 0.92 %, which the controller's gain correction takes out.

Crossing corners
----------------

``make corners`` runs the front end at ss_1v62_105, ff_1v98_m40, sf_1v62_m40 and fs_1v62_105, outside CI. Every row was met at every crossing except transresistance_typical, which the sign-off judges at tt_1v80_27 only and which follows the untrimmed load (1.70 to 2.35 kohm). doc/corners.rst gives each figure with its run.

Planted faults
--------------

The sign-off applies each planted fault to a copy of the project and checks that the row it names fails. The results below come from ``signoff run signoff/aurim.toml`` with the mirror extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Fault
     - Caught by
     - Result
   * - One finger of the fold's output main left out
     - slope_error
     - -12.28 to -12.44 % at the three corners
   * - The same fault, seen by the model
     - model_slope_error
     - -12.24 to -12.46 % at the three corners
   * - Start-up branch left unconnected
     - bias_startup
     - 6 us, the run length, at every corner and case
   * - A reference unit and the output unit beside it drawn in each other's slots
     - ratio_gradient
     - 0.28 to 0.31 % at the three corners, while LVS still matches
   * - The sign of the model's buffer term flipped
     - buffer_term_diff
     - 0.069 % at ff_1v98_105 (0.009 to 0.03 % at the other corners, where the term is small)
   * - The same slip, at the low end
     - low_current_diff
     - -0.24 to -0.35 % at the three corners

Layout
------

.. image:: aurim_mirror_layout.png

The mirror array is 197.5 by 45.2 um. It holds the 3 x 11 units, the half unit and half dummy in the middle row, and a ring of dummies with the tracking unit at the right end of the middle row. Every unit stack has its own p-tap strip and the same surroundings, and its middle node carries its net name as a label. The SENSE, VSS and OUT drains land on three met2 tracks above each row, with VSS between SENSE and OUT. The array passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS. OUT carries 44.9 fF to VSS and 7.3 fF to SENSE (make pex). The route from the array to the fold is not drawn, and the sign-off carries an estimated 40 fF for it at node X.
