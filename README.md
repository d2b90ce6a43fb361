# AURIM current-sense front end

AURIM is a current-sense front-end hard macro on SKY130 for the power-gating controller of a processor. It takes the 5 to 200 uA current from the replica sense device of a power-gated domain's header and returns 2.0 kohm times that current, 10 to 400 mV, into the chip's ADC. A Sooch low-voltage cascode NMOS mirror of interleaved unit transistors divides the input by 2.15, a cascoded PMOS 1:1 fold sources that current into a 4.3 kohm res_high_po load, and a two-stage Miller buffer copies the load node to VOUT. The mirror ratio, not an absolute value, sets the gain, so it holds while the processor's logic shakes VDDA.

```
              vdd_domain                                  VDDA
                  |                                         |
            sense device                      +---- aurim_fold (PMOS 1:1, wide-swing cascode)
                  | IIN                       | X           | IIN/2.15
                  v                           |             v
  PD --> aurim_bias --VCASN--> aurim_mirror --+        LOAD --> aurim_buffer --> VOUT --> ADC (2 pF)
            |                  21.5 : 10 units             |     ^   ^    |
            +--VCASP, IBIAS, PD_B, CLAMP              aurim_load |   |    +--> CMP
            +--> RDY                                (4.3 kohm)  CAL OT[6:0]
```

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and MIM capacitor, one block a file under spice/. The mirror netlist is generated from its slot pattern by spice/aurim_mirror.py, and the same pattern draws the mirror array with layout/aurim_mirror.py. The fold's mains are typed into spice/aurim_fold.spice from the finger table in aurim/fold_fingers.py by spice/aurim_fold.py, and the same table draws the fold with layout/aurim_fold.py. The sign-off simulates the array, the fold, the load and the bias from their extraction and the buffer from its schematic, with an estimated 2 fF at node X for the route from the array's OUT pin to the fold's X pin.

## Ports

| Port | Direction | Description |
|---|---|---|
| IIN | input, current | 5 to 200 uA into the sense node, which sits at one NMOS VGS (0.4 to 0.9 V) |
| VOUT | output | 2.0 kohm x IIN, drives the ADC's 2 pF sampling capacitor; not valid while CAL is high |
| PD | input | high powers the macro down, 1.8 V CMOS level |
| VDDA | supply | 1.62 to 1.98 V |
| VSS | ground | |
| CAL | input | high opens the buffer's loop for the offset search, 1.8 V CMOS level; ignored while PD is high |
| CMP | output | high when the buffer's offset at the present code is positive (VOUT would rise); low in power-down |
| RDY | output | high once the bias runs and the sense clamp has opened after PD fell; low in power-down |
| OT0 to OT6 | input | offset-trim code in two's complement, OT6 the sign; 0 adds no trim current; static outside a search |

Instantiate it as `Xaurim IIN VOUT PD VDDA VSS CAL CMP RDY OT0 OT1 OT2 OT3 OT4 OT5 OT6 aurim` after `.include spice/aurim.spice`. Every bench instantiates it in that order with CAL low and OT at code 0, and every row of the specification is judged so.

## Calibrated mode

The buffer can find and cancel its own input offset. While CAL is high and PD is low, switches inside the buffer break its feedback from VOUT, tie its inverting input to its non-inverting input, and open the Miller branch, so that the two stages act as an open-loop comparator on LOAD. CMP then tells the sign of the offset at the code on OT[6:0]. A 7-bit trim DAC in the first stage moves the offset by one step per code, from the most negative trim at code -64 to the most positive at code 63. A successive-approximation search, MSB first, sets each bit from CMP, and when CAL falls the loop closes again with the code held. Both inputs see LOAD during the search, so the offset is found at the common-mode level of the current that flows at the time.

VOUT is not valid while CAL is high, and it needs up to the exit settling time after CAL falls. The search must wait for RDY after a wake. The macro ignores CAL while PD is high, and CMP and RDY are low in power-down, so a search that runs into a power-down reads no decision. The trim step follows absolute temperature, and a code found at one temperature leaves a part of the offset at another. Search at power-on and whenever the die temperature has moved by 20 K or more since the last search. Do not search at every wake, since the code holds across power-down.

The search's logic is aurim_cal (rtl/aurim_cal.sv), synthesisable SystemVerilog for the processor's always-on 1.8 V domain. It runs at a 2 MHz clock and gives each bit 10 clocks (5 us), against a decision time of 2.24 us at ss_1v62_m40 for a step from 0.1 mV on the other side of the trip. A trial that follows one far on the other side, as most trials of a search do, decides more slowly, so keep a margin over this figure when you raise the clock. CMP, PD and RDY each pass a two-stage synchroniser, which leaves 3.75 us of each bit for CMP to settle. A search takes 78 clocks (39.25 us from START rising to DONE rising), of which CAL is high for 74 clocks and the last 4 clocks let VOUT settle after CAL falls.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 2 MHz clock of the always-on domain |
| RST_N | input | active-low reset, asserted asynchronously; the code after reset is 0, which adds no trim current |
| START | input | a rising edge starts a search, synchronous to CLK; refused until RDY is high and ignored during a search |
| CMP, PD, RDY | input | from the macro and the controller's PD, each through a two-stage synchroniser |
| CAL | output | to the macro's CAL, high during a search |
| OT[6:0] | output | to the macro's OT0 to OT6, the trial code during a search and the last good code otherwise |
| DONE | output | high after a complete search, until the next accepted START |
| BUSY | output | high from the accepted START until the search ends or is aborted |

PD rising or RDY falling during a search aborts it: CAL falls, OT returns to the last good code from a shadow register, DONE stays low and BUSY falls. The code holds across a power-down of the macro. The search ends at the highest code at which CMP still reads a negative offset, so the residual lies within about one trim step and is negative on average.

## Results

The figures come from `signoff run signoff/aurim.toml`, run by .ci/run in a clean clone on 2026-12-26, with the mirror array, the fold, the load and the bias extracted and the buffer as its schematic. Every row is judged with CAL low and OT at code 0, except the rows of the calibrated mode. The sampled rows run 30 fixed-seed mismatch samples at tt_1v80_27, and ratio_mismatch_corners runs the same seeds at ss_1v62_m40 and ff_1v98_105. A row marked as own is the project's, beyond the specification. The search with its logic runs its 5 samples at each of the three corners. The same rows at the four crossing corners are in doc/corners.rst, from a make corners run before the fold, the load and the bias were drawn, so that report predates this design.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| slope error, 20 to 200 uA | within 1 % | 0.087 % | -0.105 % | 0.193 % |
| output error at 100 uA | within 2 % | 0.188 % | -0.054 % | 0.301 % |
| transresistance at 100 uA | 1.96 to 2.04 kohm | 2.0035 kohm |  |  |
| output error at 5 and 10 uA, worst | within 5 % | 0.42 % | 0.37 % | 0.44 % |
| ratio sigma/mean at 100 uA | 0.5 % or less | 0.359 % |  |  |
| ratio sigma/mean at the extreme corners (own row) | 0.5 % or less |  | 0.417 % | 0.305 % |
| ratio shift under 1 mV per pitch, worst direction | 0.1 % or less | 0.058 % | 0.017 % | 0.080 % |
| fold's 1:1 shift under 1 mV per finger pitch, worst direction (own row) | 0.05 % or less | 0.00004 % | 0.00008 % | 0.00003 % |
| VDDA rejection at 1 MHz | 40 dB or more | 75.0 dB | 57.1 dB | 64.6 dB |
| VDDA rejection at 1 MHz, held with margin (own row) | 45 dB or more | 75.0 dB | 57.1 dB | 64.6 dB |
| VDDA rejection at 100 MHz (stretch) | 20 dB or more | 39.1 dB | 35.7 dB | 38.0 dB |
| worst VDDA rejection from 1 to 100 MHz (own row) | 30 dB or more | 34.9 dB | 34.5 dB | 34.1 dB |
| X's capacitance to nodes that do not follow VDDA, at 1 MHz (reported) | none | 190.2 fF | 217.3 fF | 171.8 fF |
| wake settling to 1 % at 100 uA | 2 us or less | 0.291 us | 0.528 us | 0.293 us |
| wake settling to 1 % at 5 uA (own row) | 2 us or less | 0.95 us | 1.62 us | 0.85 us |
| power-down current | 2 uA or less |  |  | 0.0119 uA |
| power-down current with CAL high (own row) | 2 uA or less |  |  | 0.0086 uA |
| quiescent current | 200 uA or less | 133 uA |  |  |
| output noise, 1 kHz to 1 MHz (stretch) | 100 uV or less | 50.8 uV | 53.0 uV | 47.0 uV |
| buffer phase margin, worst of three levels | 45 degrees or more | 68.8 deg | 72.1 deg | 63.9 deg |
| margin move under 2 mV at INP | 1 degree or less | 0.002 deg | 0.017 deg | 0.010 deg |
| bias start-up, worst of PD step and two ramps | 5 us or less | 0.52 us | 0.63 us | 0.41 us |
| trim step, smallest (own row) | 0.1 mV or more | 0.159 mV | 0.141 mV | 0.172 mV |
| trim step, largest (own row) | 0.25 mV or less | 0.160 mV | 0.142 mV | 0.173 mV |
| trim step across the sign, smaller of -1 to 0 and 0 to 1 (own row) | 0.1 mV or more | 0.159 mV | 0.141 mV | 0.172 mV |
| trim range, smaller end (own row) | 6 mV or more | 10.06 mV | 8.92 mV | 10.87 mV |
| model's trim step against the trim bench's mean step (own row) | within 5 % | -1.03 % | -0.95 % | -1.05 % |
| CMP decision at 0.1 mV, from 0.1 mV on the other side (own row) | 5 us or less | 1.71 us | 2.24 us | 0.99 us |
| VOUT within 1 % after CAL falls, 100 uA (own row) | 2 us or less | 0.38 us | 0.57 us | 0.25 us |
| CMP in power-down with CAL high (own row) | 0.18 V or less | 1.2e-08 V | 9.1e-09 V | 3.3e-08 V |
| RDY in power-down with CAL high (own row) | 0.18 V or less | 5.5e-09 V | 3.6e-09 V | 2.1e-08 V |
| VOUT 1.9 us after PD rises during CAL (own row) | 5 mV or less | -1.9e-05 mV | -1.5e-05 mV | -2.7e-05 mV |
| buffer offset sigma (reported, target 0.7 mV) | none | 1.45 mV |  |  |
| residual offset after the search with its logic, largest of 5 samples (own row) | 0.3 mV or less | 0.120 mV | 0.065 mV | 0.064 mV |
| search from START to DONE with its logic, longest of 5 samples (own row) | 100 us or less | 39.25 us | 39.25 us | 39.25 us |
| failed checks of the logic's testbench, 273 cases (own row) | none | 0 |  |  |
| residual offset sigma after the search (own row) | 0.15 mV or less | 0.049 mV |  |  |
| calibrated chain error sigma at 100 uA (own row) | 0.6 % or less | 0.443 % |  |  |
| calibrated chain error sigma at 10 uA (own row) | 1.5 % or less | 0.63 % |  |  |
| chain error sigma at 100 uA, untrimmed (stretch) | 0.7 % or less | 0.90 % |  |  |
| chain error sigma at 10 uA, untrimmed (stretch) | 4 % or less | 7.3 % |  |  |
| fold ratio sigma/mean (stretch) | 0.4 % or less | 0.371 % |  |  |
| load resistor sigma/mean (reported) | none | 1.09 % |  |  |
| model slope against transistors at 100 uA | within 0.3 % | 0.016 % | 0.019 % | -0.056 % |
| model's mirror, fold and buffer terms against their own measurements, worst | within 0.03 % | 0.0004 % | 0.0019 % | -0.0109 % |
| model against transistors at 5 and 10 uA, worst | within 0.1 % | 0.022 % | 0.011 % | 0.023 % |
| model's own slope error at 100 uA | within 1 % | 0.097 % | -0.070 % | 0.138 % |
| budget's noise against its whole chain | within 1 % | 0.130 % | 0.189 % | 0.095 % |
| budget's rejection against its whole chain at 1 MHz | within 0.5 dB | 0.152 dB | -0.031 dB | 0.008 dB |

The wake rows use nominal devices. With mismatch at ss_1v62_m40 the 5 uA wake was seen to take longer than 2 us, so allow more time before you sample a small current after a wake.

The chain rows judge VOUT against each sample's own load value, with the load current metered, so the load's own spread stays out of them. Before trim they miss their targets because of the buffer's offset, which sizing cut from 2.89 to about 1.6 mV but not to the 0.7 mV target (doc/design_notes.rst, "Buffer offset"). After the search the residual offset is 0.049 mV, and the chain at 100 uA is left with the mirror's and the fold's gain spread, 0.443 % against its 0.6 % target. That margin is thin, and the 30-sample figure moved between 0.443 and 0.621 % with changes elsewhere in the netlist, since the extraction of each drawn block changes which device each seed lands on (doc/design_notes.rst, "Calibrated chain spread at 100 uA"). Over 300 samples of chain_mc, run outside CI, the mirror and the fold give 0.33 % and 0.38 %. The gain spread is a single factor that the controller can take out with a one-point correction from its ADC codes.

## Mirror array

![Ratio mirror array](doc/aurim_mirror_layout.png)

The array is 197.5 by 45.2 um. It holds the 3 x 11 units of the slot pattern, the half unit and half dummy in the middle row, and a ring of dummies with the tracking unit at the right end of the middle row. Each unit stack has its own p-tap strip and carries its middle node's net name as a label. The units sit at a pitch of 14.0 um by 8.5 um. The SENSE, VSS and OUT drains land on three met2 tracks above each row, with VSS between SENSE and OUT, and a met3 link joins the OUT tracks next to the centre. `make pex` reports OUT's extracted capacitance as 44.9 fF to VSS and 7.3 fF to SENSE, 63.3 fF in all. signoff/aurim_mirror.toml passes DRC in the kit's KLayout deck and Magic's full rules, LVS (131 devices and 6 ports), and the ratio spread on the extracted array (0.408 % against 0.5 %).

## Fold

![PMOS fold](doc/aurim_fold_layout.png)

The fold is 113.7 by 123.7 um. Its mains are 32 fingers a side of W 25 um and L 1.75 um, in four rows of 16 with a dummy finger at each end whose gate, source and drain are on VDDA. A row reads DOODODDOODDODOOD from left to right (D for the diode side, O for the output side), which is its own mirror image, and the rows between swap the sides, so that both sides share their centroid and their second moments along x, y and both diagonals. Each finger has its own diffusion, every second finger is mirrored so that drains face drains and sources face sources, and n-tap strips run between the rows. Each finger carries its instance name as a label at the centre of its gate.

The gates are contacted under a met1 bus over each row. X runs from the buses on a met3 trunk between two VDDA trunks, under a VDDA met4 strip and over the n-well, to its pin on the bottom edge. The cascodes, the cancellation branch, the power-down switch and the hold devices sit in five rows to the left, each with its own met2 channel, and the 5 pF LOAD filter lies below them over no other net. The other pins are on met3 at the top edge.

The extracted fold gives X's wiring 4.3 fF to VSS, 0.6 fF to HOLD and 208 fF to VDDA, its shield (fold netlist of the sign-off run below). signoff/aurim_fold.toml passes DRC in the kit's KLayout deck and Magic's full rules, LVS, and the fold's 1:1 error at 46.5 uA on the extracted fold (0.054, 0.037 and 0.068 % at tt_1v80_27, ss_1v62_m40 and ff_1v98_105, against 0.15 %). Under a threshold gradient of 1 mV per finger pitch the 1:1 copy moves by less than 0.0001 % at every corner (fold_gradient, extracted fold), and trading one diode-side finger with an output finger across the centroid, as the planted fault fold_swap does, moves it by 0.099 to 0.152 %.

## Load

![Load resistor](doc/aurim_load_layout.png)

The load is 16.05 by 8.68 um. Its four res_high_po segments of 1 by 2.14 um and two shorted dummies lie in one row at a pitch of 2.5 um, all in the same orientation, with the dummies at the ends. The segments are joined in series on met1 tracks above and below the row, and a p-tap strip under the row carries VSS. LVS takes each segment's length from the resistor marker and does not compare the body terminal. signoff/aurim_load.toml passes DRC in the kit's KLayout deck and Magic's full rules, LVS (6 devices and 2 ports), and the extracted load's value against a schematic copy of the same segments in the same deck (load_dc), which read the same to every printed digit at tt_1v80_27, ss_1v62_m40 and ff_1v98_105 (4.299, 4.728 and 3.857 kohm).

## Bias

![Bias](doc/aurim_bias_layout.png)

The bias is 157.5 by 81.9 um. Its devices lie in five rows, each with a met2 channel above it. The beta multiplier's four N1 copies and N2 share one row in the order A A B A A with a dummy finger of N1 at each end, the N2 copies and R1 to R4 between two shorted dummy resistors fill the next, and the PMOS diodes sit beside their copies in the third. The start-up, the replicas and the release and wake logic fill the last two. VCASN and VCASP run on top of their channels between tracks of the rail that each follows, and the four MIM capacitors lie over the right end of the rows. Each device carries its instance name as a label. The layout script takes each device's nets from spice/aurim_bias.spice, so a change of a connection there changes both views. signoff/aurim_bias.toml passes DRC in the kit's KLayout deck and Magic's full rules, LVS (87 devices and 14 ports), and the start-up time of the extracted bias alone (bias_startup block bench, worst of a PD step and two supply ramps).

## Calibration logic's layout

![aurim_cal after routing](doc/aurim_cal_layout.png)

`make flow` hardens aurim_cal with the kit's stock OpenROAD flow on sky130hd into build/flow, from flow/config.mk and flow/constraint.sdc. The flow repairs the slow and fast Liberty corners of the standard cells (ss_100C_1v60 and ff_n40C_1v95) together. The script then loads the routed block at each corner alone, with the flow's extracted parasitics and the committed constraints, and prints its slack and violations. The constraints clock CLK at 2 MHz with a 5 % derate and give START, RST_N and the outputs a fifth of the period (100 ns). CMP, PD and RDY are bounded to 50 ns, without the clock's latency and with no hold check, into the first stages of their synchronisers. The sign-off runs the same script as the command bench flow.

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack | 49.38 ns | 49.81 ns |
| worst hold slack | 0.400 ns | 0.160 ns |
| slew, capacitance and fanout violations | 0 | 0 |

The router leaves no DRC violation, and no net breaks the antenna rule. The block is 71.3 by 71.3 um and holds 199 standard cells (37 flip-flops), not counting fill, tap and decap cells. These figures come from `make flow` on 2026-12-25, on the routed layout. The worst setup slack is the 50 ns bound on the asynchronous inputs, and the worst hold slack is RST_N's removal. A whole run takes about 85 s on two cores.

## Model

`python -m aurim.model --iin 1e-4 --vdd 1.8 --temp 105` prints the slope error, the output noise and the supply rejection at that point, each marked as coming from the model. `--process` selects tt (the default), ss, ff, sf or fs. The command runs the model's block benches at that point through `signoff sim` (about 20 s) and refuses a point outside the specification's ranges.

The model builds VOUT from IIN times the load's value over 2.15 and three terms: the mirror's systematic error (the output and reference stacks at different drain voltages, through OUT's conductance), the fold's 1:1 error as a line in the LOAD voltage, and the buffer's gain error from its loop gain and offset. The block benches mirror_dc, fold_dc and buffer_dc give every parameter at the same corner and current, with their real neighbours, and the model stops when a block bench's SENSE, VCASN, X or IBIAS differs from the whole chain's. The budget (aurim/budget.py) adds the blocks' noise in power and the supply paths in amplitude and phase, and takes the ratio spread from the kit's threshold mismatch weighted by each unit's gm/I, with the half unit as its own term.

For the calibrated mode the model gives the trim step as 2 n UT I_trim / I_tail, with n UT the INP side's current over its gm, I_tail the tail current and I_trim XMtrim_sink's current over the 36 units of its diode, all from buffer_dc at LOAD's level. The model's bench reads these from the devices of the buffer's schematic, because a drawn buffer's devices are renumbered and its extraction adds capacitance only, which leaves the DC operating point as it is. The model takes the residual as spread evenly over the step below zero, with a mean of minus half a step and a sigma of the step over sqrt(12). The untrimmed offset sigma comes from the kit's threshold mismatch on the input pair, the NMOS bottoms and the PMOS top sources, each weighted by its gm over the pair side's gm. The command then prints the error at its current before the search (the systematic error, and 3 sigma of the offset over VOUT) and after it (the mean with the residual in place of the offset, and 3 sigma of the residual over VOUT). At 10 uA and tt_1v80_27, `python -m aurim.model --iin 1e-5` gives a step of 0.155 mV, an offset sigma of 1.72 mV and a residual sigma of 0.045 mV, all from the model, against the 1.45 mV and 0.049 mV that the sign-off measured on the transistors over 30 samples (see Results). From the model, 3 sigma of the error at 10 uA falls from 25.8 % before the search to 0.67 % after it.

In the sign-off, the model bench holds the model's slope at 100 uA within 0.3 % of the transistors' (model_agreement), each term within 0.03 % of its own transistor measurement, the model within 0.1 % of the transistors at 5 and 10 uA, and the budget's noise and rejection against its own whole-chain run. The trim bench holds the model's step, from the same equation at code 0, within 5 % of its own mean step from code -64 to 63 (trim_model_step). It sweeps the codes on the run's cells and reads the first stage at code 0 from the devices of the buffer's schematic, like the model's bench. With `signoff sim signoff/aurim.toml trim` at each corner, on the buffer's schematic and the extracted mirror, the model's step is 0.158, 0.140 and 0.171 mV against 0.160, 0.142 and 0.173 mV at tt_1v80_27, ss_1v62_m40 and ff_1v98_105, 1.0 % low at all three.

## Setup and tests

AURIM needs ngspice, Icarus Verilog (iverilog and vvp), Magic, netgen, the sky130A PDK under `$PDK_ROOT`, a Python with KLayout's module at `$PYTHON_EXE` (default /opt/eda/bin/python3) to draw the array, Python 3 with venv, and the sign-off command `signoff`. signoff is a tool that this project needs: it judges every figure against the specification's limits, and only a run whose last line reads SIGNOFF PASS is signed off. A line reading SIGNOFF OPEN means that everything that failed is on signoff/pending.

Two commands do everything, including the set-up of build/venv from requirements.txt:

```
make bench
make test
```

`make bench` draws the array and runs the whole front end at one corner. `make test` runs the unit tests and, beside them, the whole sign-off of every configuration in signoff/. .ci/run installs what it needs and calls `make test`.

## Make targets

| Target | What it does |
|---|---|
| `make bench CORNER=ss_1v62_m40` | runs the whole front end at one corner (transfer, rejection, wake, supply, noise, stability and start-up benches) |
| `make blocks CORNER=...` | runs the block benches under benches/blocks |
| `make mc` | runs the 30 fixed-seed mismatch samples on the ratio mirror and prints the ratio spread as sigma/mean |
| `make wake` | steps PD low at 100, 5 and 200 uA and prints the settling times and peaks |
| `make trim CORNER=...` | runs the trim's 128 codes, the comparator's decision time and the mode changes with CAL at one corner |
| `make search` | runs the offset search on the 30 fixed-seed mismatch samples at tt_1v80_27 and prints the residual offset and the calibrated chain's error |
| `make logic` | runs the offset search's logic, aurim_cal, in its Icarus testbench against a behavioural macro and prints logic_failures and logic_cases |
| `make calibrate CORNER=...` | runs aurim_cal in d_cosim on the transistor-level macro at one corner, from START to DONE at 10 uA, and prints the code found, the residual offset and the search's time |
| `make cosim` | compiles aurim_cal for d_cosim into build/cosim, which the mixed-signal bench loads |
| `make gradient` | prints the array's and the fold's ratio shift under a threshold gradient along x, y and both diagonals |
| `make netlist` | writes spice/aurim_mirror.spice again from the slot pattern, and the fold's mains in spice/aurim_fold.spice from the finger table |
| `make layout` | draws every block listed in the Makefile's LAYOUT_BLOCKS into build/gds and renders its picture into doc/ |
| `make flow` | runs aurim_cal through the stock OpenROAD flow into build/flow, prints its slack and violations at the slow and fast corners, and renders doc/aurim_cal_layout.png |
| `make drc`, `make lvs` | runs signoff's DRC or LVS on every drawn block |
| `make extract` | writes each drawn block's extraction to build/extracted/ |
| `make pex` | extracts the drawn blocks, prints OUT's capacitance to VSS and to SENSE and X's within the fold, and runs the ratio spread and the front end's rejection and transfer on the extraction |
| `make corners` | runs every bench that is not sampled at the four crossing corners, outside CI, and writes doc/corners.rst with every row judged met or missed at each crossing |
| `make linearity` | sweeps the model against the transistors from 5 to 200 uA at the three corners into build/linearity, outside CI |
| `make datasheet` | runs the datasheet's simulations and draws its curves and tables into doc/datasheet (run `make signoff` and `make linearity` first). `python3 -m aurim.datasheet --calibrated-only` runs and draws the calibrated mode's part alone, without either |
| `make test` | runs the unit tests beside `make signoff`, two jobs at once |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |

`signoff sim` judges every row that a bench feeds at the corner that it runs, including transresistance_typical, which the sign-off holds at tt_1v80_27 only. At ss_1v62_m40 and ff_1v98_105 that row misses by the untrimmed load's spread, so `make bench` ends with an error there after printing every figure.



## Documents

- doc/design_review.rst holds the design review of the plan, each case with the run that covers it.
- doc/design_notes.rst holds the design failures met so far, each with its cause and fix.
- doc/corners.rst holds the rows and figures of the last `make corners` run at the crossing corners. That run predates the drawn fold and load.
- doc/datasheet.rst is the datasheet for integrating the macro, with its curves and tables in doc/datasheet. Its last `make datasheet` run predates the drawn fold and load, and the rejection fix in the fold, so its curves and figures are those of the design before them. The Results table above is from the current design.
