AURIM wake from power-down
.include benches/lib/fixture.spice

* PD falls at 1 us with 100 uA flowing
Vdda vdda 0 {vdd}
Vpdin pdin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Iref ref 0 100u

.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vout) v(iin) v(xtop.load) v(copy) i(vin)
tran 2n 6u 0 5n
let pd = v(pd)
let vout = v(vout)
let sense = v(iin)
let load = v(xtop.load)
let copy = v(copy)
let iin = i(vin)
wrdata wake.dat pd vout sense load copy iin
.endc
.end
