AURIM mode changes with CAL
.include spice/aurim.spice
.include benches/lib/frontend.spice

* supplies and 100 uA in
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed iin 0

* PD high to 3 us, falls, rises at 8 us in the middle of CAL, falls at 10 us; CAL high to 14 us
Vpdin pdin 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0)
Xpd pdin pd vdig pd_driver
Vcalin calin 0 pwl(0 {vdd} 14u {vdd} 14.001u 0)
Xcal calin cal vdig pd_driver

* macro at code 0 with the ADC load
Xtop iin vout pd vdda 0 cal cmp rdy 0 0 0 0 0 0 0 aurim
Xadc vout adc_load
Icopy 0 copy {100u / 2.15}
Xcopy copy 0 aurim_load

.option method=gear

.control
save i(vdda) i(vin) v(vdig) v(pd) v(cal) v(cmp) v(rdy) v(vout) v(copy) v(xtop.vcasn)
tran 2n 18u 0 5n
let half = 0.5 * v(vdig)[0]
set half = "$&half"

* power-down with CAL high
meas tran supply_pd_cal avg i(vdda) from=2u to=3u
meas tran cmp_pd max v(cmp) from=1u to=3u
meas tran rdy_pd max v(rdy) from=1u to=3u
let powerdown = -supply_pd_cal * 1e6
echo "powerdown_cal_ua = $&powerdown"
echo "cmp_pd_v = $&cmp_pd"
echo "rdy_pd_v = $&rdy_pd"

* RDY after PD falls with CAL high
meas tran pd_fall when v(pd)=$half fall=1
meas tran rdy_rise when v(rdy)=$half td=3u rise=1
let rdy_delay = (rdy_rise - pd_fall) * 1e6
echo "rdy_delay_us = $&rdy_delay"

* PD rising in the middle of CAL
meas tran vout_pd_cal find v(vout) at=9.9u
meas tran cmp_pd_cal max v(cmp) from=9u to=10u
meas tran rdy_pd_cal max v(rdy) from=9u to=10u
let vout_pd_cal_mv = vout_pd_cal * 1000
echo "vout_pd_cal_mv = $&vout_pd_cal_mv"
echo "cmp_pd_cal_v = $&cmp_pd_cal"
echo "rdy_pd_cal_v = $&rdy_pd_cal"

* VOUT after CAL falls, against the load copy
meas tran iin_end find i(vin) at=18u
meas tran vout_end find v(vout) at=18u
meas tran copy_end find v(copy) at=18u
meas tran vcasn_end find v(xtop.vcasn) at=18u
let expected = iin_end * copy_end / (100u / 2.15) / 2.15
let error = 100 * (vout_end / expected - 1)
if vcasn_end > 0.3
  echo "vout_error_after_cal_pct = $&error"
else
  echo "bias not running at the end, so the error is reported as 100 %"
  echo "vout_error_after_cal_pct = 100"
end
.endc
.end
