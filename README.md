# AURIM current-sense front end

AURIM is a current-sense front-end hard macro on SKY130 for the power-gating controller of a processor. It takes the 5 to 200 uA current from the replica sense device of a power-gated domain's header and returns 2.0 kohm times that current, 10 to 400 mV, into the chip's ADC. A Sooch low-voltage cascode NMOS mirror of interleaved unit transistors divides the input by 2.15, a cascoded PMOS 1:1 fold sources that current into a 4.3 kohm res_high_po load, and a two-stage Miller buffer copies the load node to VOUT. The mirror ratio, not an absolute value, sets the gain, so it holds while the processor's logic shakes VDDA.

```
              vdd_domain                                  VDDA
                  |                                         |
            sense device                      +---- aurim_fold (PMOS 1:1, wide-swing cascode)
                  | IIN                       | X           | IIN/2.15
                  v                           |             v
  PD --> aurim_bias --VCASN--> aurim_mirror --+        LOAD --> aurim_buffer --> VOUT --> ADC (2 pF)
            |                  21.5 : 10 units             |
            +--VCASP, IBIAS, PD_B, CLAMP              aurim_load (4.3 kohm)
```

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and MIM capacitor, one block a file under spice/. The mirror netlist is generated from its slot pattern by spice/aurim_mirror.py.

## Ports

| Port | Direction | Description |
|---|---|---|
| IIN | input, current | 5 to 200 uA into the sense node, which sits at one NMOS VGS (0.4 to 0.9 V) |
| VOUT | output | 2.0 kohm x IIN, drives the ADC's 2 pF sampling capacitor |
| PD | input | high powers the macro down, 1.8 V CMOS level |
| VDDA | supply | 1.62 to 1.98 V |
| VSS | ground | |

Instantiate it as `Xaurim IIN VOUT PD VDDA VSS aurim` after `.include spice/aurim.spice`.

## Results

These figures come from `signoff run signoff/aurim.toml` on the schematic, run by .ci/run in a fresh clone, with every block as transistors and estimated wire loads on the mirror's long nets. The mirror array is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| slope error, 20 to 200 uA | within 1 % | 0.090 % | -0.080 % | 0.191 % |
| output error at 100 uA | within 2 % | 0.190 % | -0.037 % | 0.296 % |
| transresistance at 100 uA | 1.96 to 2.04 kohm | 2.0035 kohm | | |
| output error at 5 and 10 uA, worst | within 5 % | 0.41 % | 0.38 % | 0.47 % |
| ratio sigma/mean, 30 mismatch samples at 100 uA | 0.5 % or less | 0.370 % | | |
| ratio shift under 1 mV per pitch, worst direction | 0.1 % or less | 0.038 % | 0.045 % | 0.032 % |
| VDDA rejection at 1 MHz | 40 dB or more | 45.2 dB | 42.4 dB | 47.4 dB |
| VDDA rejection at 100 MHz (stretch) | 20 dB or more | 28.2 dB | 31.0 dB | 24.9 dB |
| wake settling to 1 % | 2 us or less | 0.35 us | 0.51 us | 0.26 us |
| power-down current | 2 uA or less | | | 0.0036 uA |
| quiescent current | 200 uA or less | 128 uA | | |
| output noise, 1 kHz to 1 MHz (stretch) | 100 uV or less | 51.7 uV | 53.8 uV | 48.2 uV |
| buffer phase margin, worst of 10 mV, 200 mV and full scale | 45 degrees or more | 65.8 deg | 67.4 deg | 61.4 deg |
| bias start-up, worst of PD step and two supply ramps | 5 us or less | 0.47 us | 0.55 us | 0.38 us |
| buffer offset sigma, 30 samples (reported only) | none | 2.89 mV | | |

The model of errors and noise, the drawn mirror array with its extraction, and the datasheet are not built yet. They are listed in signoff/pending with every row that is still open.

## Setup and tests

AURIM needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and scipy, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. A line reading SIGNOFF OPEN means that everything that failed is on signoff/pending.

Set up the Python environment once:

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install numpy scipy pytest matplotlib
```

Run the tests, then the whole sign-off of every configuration in signoff/:

```
make test
make signoff
```

## Make targets

| Target | What it does |
|---|---|
| `make bench CORNER=ss_1v62_m40` | runs the whole front end at one corner (transfer, rejection, wake, supply, noise, stability and start-up benches) |
| `make blocks CORNER=...` | runs the block benches under benches/blocks |
| `make mc` | runs the 30 fixed-seed mismatch samples on the ratio mirror and prints the ratio spread as sigma/mean |
| `make wake` | steps PD low with 100 uA flowing and prints the settling time |
| `make gradient` | prints the ratio shift under a threshold gradient along x, y and both diagonals |
| `make netlist` | writes spice/aurim_mirror.spice again from the slot pattern |
| `make test` | runs the pytest suite |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |

`make layout`, `make drc lvs pex` and `python -m aurim.model` come with the drawn array and the model. Until then the make targets stop with a message that names the pending item.

## Documents

- doc/design_review.rst holds the design review of the plan, each case with the run that covers it.
- doc/design_notes.rst holds the design failures met so far, each with its cause and fix.
