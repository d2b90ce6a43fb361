AURIM calibration decision
.include spice/aurim.spice
.include benches/lib/frontend.spice

* supplies, PD and 100 uA in
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed iin 0

* CAL through a logic cell
Vcal calin 0 PWL(0 0 1 0)
Xcal calin cal vdig pd_driver

* macro at code 0
Xtop iin vout pd vdda 0 cal cmp rdy 0 0 0 0 0 0 0 aurim
Xadc vout adc_load

* overdrive
* In CAL the short switch ties both gates of the pair to INP, so a source in series with INP
* moves both. Inject the overdrive as the pair's equivalent current at fold_left instead,
* scaled by the transconductance measured in closed loop.
Iod 0 xtop.xbuffer.fold_left PWL(0 0 1 0)

.option method=gear reltol=1e-6 vntol=1e-10 abstol=1e-16

.control
set wr_vecnames
set wr_singlescale

* offset and transconductance in closed loop
op
let value = v(vdda)
set high = "$&value"
let value = v(vdda) / 2
set half = "$&value"
let value = 1000 * (v(vout) - v(xtop.load))
set offset = "$&value"
echo "normal_offset_mv = $offset"
alter @iod[pwl] = [ 0 100n 1 100n ]
op
let value = 100n / (v(vout) - v(xtop.load) - $offset / 1000)
set siemens = "$&value"
let value = 1e6 * $siemens
echo "pair_gm_us = $&value"

* find the trip current in CAL by bisection
* Loosen reltol to 1e-5 and skip the direct start for the operating points in CAL. Near the trip
* the comparator's gain lifts the solver's rounding at OUT above a 1e-6 tolerance, Newton never
* settles, and ngspice falls back to a transient whose end is still drifting, 50 to 180 mV from the
* true OUT. The bisection needs only CMP's side of mid-rail, which the looser tolerance keeps.
option reltol=1e-5 noopiter
alter @vcal[pwl] = [ 0 $high 1 $high ]
set low = -1u
set high_current = 1u
repeat 24
  let value = ($low + $high_current) / 2
  set middle = "$&value"
  alter @iod[pwl] = [ 0 $middle 1 $middle ]
  op
  if v(cmp) > $half
    set high_current = $middle
  else
    set low = $middle
  end
end
let value = ($low + $high_current) / 2
set trip = "$&value"
let value = -1000 * $trip / $siemens
echo "cal_offset_mv = $&value"

* gain in CAL from 0.2 uV either side of the trip
let value = $trip - 0.1u * $siemens
alter @iod[pwl] = [ 0 $&value 1 $&value ]
op
let value = v(vout)
set out_low = "$&value"
let value = $trip + 0.1u * $siemens
alter @iod[pwl] = [ 0 $&value 1 $&value ]
op
let value = 20 * log10(abs(v(vout) - $out_low) / 0.2u)
echo "cal_gain_db = $&value"

* 0.1 mV of overdrive, settled, then stepped to the other sign
let value = $trip + 0.1m * $siemens
set above = "$&value"
let value = $trip - 0.1m * $siemens
set below = "$&value"

* restore the normal tolerance for the transients
option reltol=1e-6
save v(cmp) v(vdda)
alter @iod[pwl] = [ 0 $above 0.5u $above 0.501u $below 1 $below ]
tran 5n 10.5u
wrdata decision_fall.dat v(cmp) v(vdda)
alter @iod[pwl] = [ 0 $below 0.5u $below 0.501u $above 1 $above ]
tran 5n 10.5u
wrdata decision_rise.dat v(cmp) v(vdda)

* leave CAL from the high decision, at 100 uA and at 5 uA
* Hold 1 mV of overdrive until CAL falls, so that OUT starts at its high rail at both inputs.
let value = $trip + 1m * $siemens
set held = "$&value"
alter @iod[pwl] = [ 0 $held 0.5u $held 0.502u 0 1 0 ]
alter @vcal[pwl] = [ 0 $high 0.5u $high 0.502u 0 1 0 ]
save v(cal) v(vout) v(xtop.load) v(xtop.vcasn) v(cmp)
tran 5n 4.5u
wrdata exit_100ua.dat v(cal) v(vout) v(xtop.load) v(xtop.vcasn) v(cmp)
alter iref dc = 5u
tran 5n 4.5u
wrdata exit_5ua.dat v(cal) v(vout) v(xtop.load) v(xtop.vcasn) v(cmp)
.endc
.end
