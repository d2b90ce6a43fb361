AURIM bias start-up
.include spice/aurim.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice
.param pd_level=1 supply_start={vdd} ramp=1n

* supply, PD and 100 uA in
Vdda vdda 0 pwl(0 {supply_start} {ramp} {vdd})
Vpdin pdin 0 pwl(0 {pd_level * vdd} 1u {pd_level * vdd} 1.001u 0)
Iref ref 0 100u

* domain and controller supplies
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Xpd pdin pd vdig pd_driver

* input through the sense device
Xsense sensed ref domain sense_source
Vin sensed iin 0

* macro with its bias line metered
* The bias sinks this current from the buffer's reference diode, and it stays at zero while the
* bias sits in its zero-current state, so a dead bias fails the start-up measure.
Xopen iin x x load load load vout vout ibias_sink ibias_source pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vbias ibias_source ibias_sink 0
Xadc vout adc_load

.option method=gear

.control
set wr_vecnames
set wr_singlescale

* wake from a PD step at 1 us
save v(vdda) v(pd) i(vbias)
tran 2n 7u 0 10n
let vdda = v(vdda)
let pd = v(pd)
let bias = i(vbias)
wrdata startup_pd.dat vdda pd bias
destroy all

* supply ramp of 1 us with PD low
alterparam pd_level = 0
alterparam supply_start = 0
alterparam ramp = 1u
reset
save v(vdda) v(pd) i(vbias)
tran 2n 7u 0 10n
let vdda = v(vdda)
let pd = v(pd)
let bias = i(vbias)
wrdata startup_ramp1us.dat vdda pd bias
destroy all

* supply ramp of 100 us with PD low
alterparam ramp = 100u
reset
save v(vdda) v(pd) i(vbias)
tran 20n 106u 0 50n
let vdda = v(vdda)
let pd = v(pd)
let bias = i(vbias)
wrdata startup_ramp100us.dat vdda pd bias
.endc
.end
