AURIM wake from power-down
.include benches/lib/fixture.spice
.param pd_level=1 iref=100u

* PD falls at 1 us with the input flowing
Vdda vdda 0 {vdd}
Vpdin pdin 0 pwl(0 {pd_level * vdd} 1u {pd_level * vdd} 1.001u 0)
Iref ref 0 {iref}
.option method=gear

.control
set wr_vecnames
set wr_singlescale

foreach level 100u 5u 200u
  * give 5 uA a longer run, since the fold's gates at X charge from 2.3 uA
  if $level = 5u
    set stop = 16u
  else
    set stop = 6u
  end

  * trim the reference with PD low, so that the stated input flows once awake
  alterparam pd_level = 0
  alterparam iref = $level
  reset
  op
  let trimmed = $level * $level / i(vin)
  set trimmed = "$&trimmed"
  destroy all

  * wake with the trimmed input
  alterparam pd_level = 1
  alterparam iref = $trimmed
  reset
  save v(pd) v(vout) v(iin) v(xtop.load) v(copy) i(vin) v(xtop.x) v(xtop.clamp)
  tran 2n $stop 0 5n
  let pd = v(pd)
  let vout = v(vout)
  let sense = v(iin)
  let load = v(xtop.load)
  let copy = v(copy)
  let iin = i(vin)
  let x = v(xtop.x)
  let clamp = v(xtop.clamp)
  wrdata wake_{$level}.dat pd vout sense load copy iin x clamp
  destroy all
end
.endc
.end
