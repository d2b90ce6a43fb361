AURIM bias start-up
.include benches/lib/fixture.spice
.param pd_level=1 supply_start={vdd} ramp=1n

* supply, PD and 100 uA in
Vdda vdda 0 pwl(0 {supply_start} {ramp} {vdd})
Vpdin pdin 0 pwl(0 {pd_level * vdd} 1u {pd_level * vdd} 1.001u 0)
Iref ref 0 100u

.option method=gear

.control
set wr_vecnames
set wr_singlescale

* wake from a PD step at 1 us
save v(vdda) v(pd) @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
tran 2n 7u 0 10n
let vdda = v(vdda)
let pd = v(pd)
let bias = @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id]
let injector = @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
wrdata startup_pd.dat vdda pd bias injector
destroy all

* supply ramp of 1 us with PD low
alterparam pd_level = 0
alterparam supply_start = 0
alterparam ramp = 1u
reset
save v(vdda) v(pd) @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
tran 2n 7u 0 10n
let vdda = v(vdda)
let pd = v(pd)
let bias = @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id]
let injector = @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
wrdata startup_ramp1us.dat vdda pd bias injector
destroy all

* supply ramp of 100 us with PD low
alterparam ramp = 100u
reset
save v(vdda) v(pd) @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
tran 20n 106u 0 50n
let vdda = v(vdda)
let pd = v(pd)
let bias = @m.xtop.xbias.xb1.msky130_fd_pr__nfet_01v8[id]
let injector = @m.xtop.xbias.xs5.msky130_fd_pr__nfet_01v8[id]
wrdata startup_ramp100us.dat vdda pd bias injector
.endc
.end
