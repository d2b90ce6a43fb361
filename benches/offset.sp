AURIM buffer offset
.include benches/lib/fixture.spice

* supply, PD and 100 uA in
Vdda vdda 0 {vdd}
Vpdin pdin 0 0
Iref ref 0 100u

.control
save all
op
let offset = 1000 * (v(vout) - v(xtop.load))
let vcasn = v(xtop.vcasn)
if vcasn > 0.3
  echo "offset_mv = $&offset"
else
  echo "bias never started, so the offset is reported as 1 V"
  echo "offset_mv = 1000"
end
.endc
.end
