AURIM ratio mirror mismatch
.include spice/aurim.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver

* mirror with its own bias and fold, output current metered
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed sense 0
Xopen sense out x load load load vout vout ibias ibias pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vmeter out x 0
Xadc vout adc_load

.control
save all

* trim the reference so that 100 uA flows in
op
let newref = 100u * 100u / i(vin)
alter Iref dc = $&newref
op
let iin = i(vin)
let ratio = -i(vmeter) / iin
echo "iin_ua = $&iin"
if abs(iin - 100u) < 0.5u & v(xopen.vcasn) > 0.3
  echo "ratio = $&ratio"
else
  echo "operating point not reached, so the ratio is reported as 0"
  echo "ratio = 0"
end
.endc
.end
