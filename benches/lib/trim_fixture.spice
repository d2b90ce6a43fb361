* AURIM macro in the trim benches' fixture
.include benches/lib/frontend.spice
.include benches/lib/open.spice

* supplies, PD and 100 uA in
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed iin 0

* code pins, each from its own bench source
Vot0 ot0 0 0
Vot1 ot1 0 0
Vot2 ot2 0 0
Vot3 ot3 0 0
Vot4 ot4 0 0
Vot5 ot5 0 0
Vot6 ot6 0 0

* macro with CAL low
Xtop iin x x load load load vout vout ibias ibias pd vdda 0 0 cmp rdy ot0 ot1 ot2 ot3 ot4 ot5 ot6 aurim_open
Xadc vout adc_load

* A step is 0.1 to 0.25 mV on 0.2 V, so the default tolerance would blur it.
.option reltol=1e-6 vntol=1e-10 abstol=1e-16
* Skip the direct start, which fails at every operating point of the macro and costs a sixth of the run.
.option noopiter
