AURIM supply current
.include benches/lib/fixture.spice

* supply ramps up, PD rises at 5 us, zero input
Vdda vdda 0 pwl(0 0 1u {vdd})
Vpdin pdin 0 pwl(0 0 5u 0 5.001u {vdd})
Iref ref 0 0

.option method=gear

.control
save i(vdda) v(xtop.vcasn) v(vout)
tran 5n 10u 0 20n
meas tran active_a avg i(vdda) from=4u to=5u
meas tran asleep_a avg i(vdda) from=9u to=10u
meas tran vcasn_active find v(xtop.vcasn) at=4.9u
let quiescent = -active_a * 1e6
let powerdown = -asleep_a * 1e6
echo "vcasn_active_v = $&vcasn_active"

* refuse a bias that never started
if vcasn_active > 0.3
  echo "quiescent_ua = $&quiescent"
else
  echo "bias never started, so quiescent current is reported as -1 uA"
  echo "quiescent_ua = -1"
end
echo "powerdown_ua = $&powerdown"
.endc
.end
