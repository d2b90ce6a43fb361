AURIM offset search with its logic
.include spice/aurim.spice
.include benches/lib/frontend.spice

* supplies and 10 uA in
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Iref ref 0 10u
Xsense sensed ref domain sense_source
Vin sensed iin 0

* PD falls at 0.5 us and the macro wakes
Vpdin pdin 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Xpd pdin pd vdig pd_driver

* controller: 2 MHz clock, reset released at 0.2 us, START at 3 us
Vclock clock 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Vreset reset_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
Vstart start 0 pwl(0 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0)

* search logic, read and driven at half the supply
Aread [clock reset_n start cmp pd rdy] [d_clock d_reset_n d_start d_cmp d_pd d_rdy] read
.model read adc_bridge in_low={vdd / 2} in_high={vdd / 2}
Asearch [d_clock d_reset_n d_start d_cmp d_pd d_rdy]
+ [d_cal d_ot6 d_ot5 d_ot4 d_ot3 d_ot2 d_ot1 d_ot0 d_done d_busy] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/aurim_cal_cosim.vvp"]
Adrive [d_cal d_ot6 d_ot5 d_ot4 d_ot3 d_ot2 d_ot1 d_ot0 d_done d_busy]
+ [cal ot6 ot5 ot4 ot3 ot2 ot1 ot0 done busy] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* macro with the ADC load
Xtop iin vout pd vdda 0 cal cmp rdy ot0 ot1 ot2 ot3 ot4 ot5 ot6 aurim
Xadc vout adc_load

.option method=gear

.control
set wr_vecnames
set wr_singlescale
save v(vdig) v(start) v(rdy) v(cal) v(cmp) v(done) v(busy) v(vout) v(xtop.load) v(xtop.vcasn) i(vin)
+ v(ot0) v(ot1) v(ot2) v(ot3) v(ot4) v(ot5) v(ot6)
tran 5n 44u 0 100n
wrdata cal_mixed.dat v(start) v(busy) v(done) v(cal) v(cmp) v(vout) v(xtop.load)
+ v(ot0) v(ot1) v(ot2) v(ot3) v(ot4) v(ot5) v(ot6)
let half = 0.5 * v(vdig)[0]
set half = "$&half"

* search time from START to DONE
meas tran start_rise when v(start)=$half rise=1
meas tran done_rise when v(done)=$half rise=1
let search_time = (done_rise - start_rise) * 1e6
echo "search_time_us = $&search_time"

* code held at the end, two's complement with OT6 the sign
let code = 0
foreach bit 0 1 2 3 4 5 6
  meas tran level_{$bit} find v(ot{$bit}) at=44u
  if $bit = 6
    let code = code - 64 * (level_6 gt $half)
  else
    let code = code + 2 ^ $bit * (level_{$bit} gt $half)
  end
end
echo "cal_code = $&code"

* residual offset with the loop closed at the code found
meas tran vout_end avg v(vout) from=43u to=44u
meas tran load_end avg v(xtop.load) from=43u to=44u
meas tran iin_end avg i(vin) from=43u to=44u
meas tran vcasn_end find v(xtop.vcasn) at=44u
meas tran cal_end find v(cal) at=44u
meas tran busy_end find v(busy) at=44u
let residual = 1000 * (vout_end - load_end)
let iin_ua = iin_end * 1e6
echo "iin_ua = $&iin_ua"
echo "residual_offset_mv = $&residual"

* refuse a search that did not end or a macro that is not running
* The bench's sense device gives up to 13 % more than its reference at ff_1v98_105, and the reference
* cannot be trimmed in an operating point first, since d_cosim loads the logic only once a run.
if vcasn_end gt 0.3 & abs(iin_ua / 10 - 1) lt 0.2 & cal_end lt $half & busy_end lt $half
  let magnitude = abs(residual)
  echo "residual_magnitude_mv = $&magnitude"
else
  echo "macro not running or search not ended at 44 us, so the residual is reported as failing"
  echo "residual_magnitude_mv = 1000"
end
.endc
.end
