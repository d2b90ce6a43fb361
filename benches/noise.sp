AURIM output noise
.include spice/aurim.spice
.include benches/lib/frontend.spice

* supplies and PD
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver
Vdomain domain 0 {vdd_domain}

* noiseless input with the sense device's output resistance
Inoise domain iin_src dc 100u ac 1
Rsource domain iin_src 150k noisy=0
Vin iin_src iin 0
* CAL low and OT at code 0, which adds no trim current
Xtop iin vout pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim
Xadc vout adc_load
Icopy 0 copy {100u / 2.15}
Xcopy copy 0 aurim_load

.control
save all

* trim the source so that 100 uA flows in
op
let newsource = 100u - (i(vin) - 100u)
alter Inoise dc = $&newsource
op
let iin = i(vin)
let expected = iin * v(copy) / (100u / 2.15) / 2.15
let error = 100 * (v(vout) / expected - 1)
let vcasn = v(xtop.vcasn)
echo "iin_ua = $&iin"
echo "op_output_error_pct = $&error"

* refuse a dead or wrong operating point
if abs(error) < 2 & abs(iin - 100u) < 0.5u & vcasn > 0.3
  noise v(vout) Inoise dec 20 1k 1meg
  let total = onoise_total * 1e6
  echo "vout_noise_uvrms = $&total"

  * keep the density for the datasheet's curve
  set wr_vecnames
  set wr_singlescale
  * Step back to the density, since noise plots are numbered among all the others.
  setplot previous
  wrdata noise.dat onoise_spectrum
else
  echo "operating point not reached, so the noise is reported as 1 V"
  echo "vout_noise_uvrms = 1e6"
end
.endc
.end
