AURIM supply rejection
.include benches/lib/fixture.spice

* rippled supply, PD low, 100 uA in
Vdda vdda 0 dc {vdd} ac 1
Vpdin pdin 0 0
Iref ref 0 100u

.control
save all

* trim the reference so that 100 uA flows in
op
let newref = 100u * 100u / i(vin)
alter Iref dc = $&newref
op
let iin = i(vin)
let expected = iin * v(copy) / (100u / 2.15) / 2.15
let error = 100 * (v(vout) / expected - 1)
let vcasn = v(xtop.vcasn)
echo "iin_ua = $&iin"
echo "op_output_error_pct = $&error"
echo "op_vcasn_v = $&vcasn"

* refuse a dead or wrong operating point
if abs(error) < 2 & abs(iin - 100u) < 0.5u & vcasn > 0.3
  ac dec 40 100k 200meg
  meas ac gain_1mhz find vdb(vout) at=1meg
  meas ac gain_100mhz find vdb(vout) at=100meg
  meas ac load_20mhz find vdb(xtop.load) at=20meg
  meas ac x_20mhz find vdb(xtop.x) at=20meg
  let psrr_1mhz = -gain_1mhz
  let psrr_100mhz = -gain_100mhz
  echo "psrr_1mhz_db = $&psrr_1mhz"
  echo "psrr_100mhz_db = $&psrr_100mhz"
  echo "load_20mhz_db = $&load_20mhz"
  echo "x_20mhz_db = $&x_20mhz"

  * keep the sweep for the datasheet's curve
  set wr_vecnames
  set wr_singlescale
  let vout_db = vdb(vout)
  let vout_phase_deg = 180 / pi * cph(vout)
  let load_db = vdb(xtop.load)
  wrdata psrr.dat vout_db vout_phase_deg load_db
else
  echo "operating point not reached, so the rejection is reported as 0 dB"
  echo "psrr_1mhz_db = 0"
  echo "psrr_100mhz_db = 0"
end
.endc
.end
