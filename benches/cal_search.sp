AURIM offset search
.include spice/aurim.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver

* whole chain, load current metered
Iref ref 0 10u
Xsense sensed ref domain sense_source
Vin sensed sense 0
Xopen sense out x fold load load vout vout ibias ibias pd vdda 0 cal cmp rdy ot0 ot1 ot2 ot3 ot4 ot5 ot6 aurim_open
Vmirror out x 0
Vload fold load 0
Xadc vout adc_load

* calibration inputs, set by the search
Vcal cal 0 0
Vot0 ot0 0 0
Vot1 ot1 0 0
Vot2 ot2 0 0
Vot3 ot3 0 0
Vot4 ot4 0 0
Vot5 ot5 0 0
Vot6 ot6 0 0

.control
save all

* Keep values across analyses in shell variables, since each op starts a new plot.
set undecided = 0

* trim the reference so that 10 uA flows in
op
let newref = 10u * 10u / i(vin)
alter Iref dc = $&newref
op
let high = v(vdig)
set high = "$&high"
let untrimmed = 1000 * (v(vout) - v(load))
echo "offset_untrimmed_mv = $&untrimmed"

* search the code MSB first with CAL high
* The code runs from -64 to 63 with OT6 as its sign, so the offset-binary code u = code + 64
* is monotonic in the trim, and its top bit is OT6 inverted. Start from u = 0 (code -64).
alter vcal dc = $high
alter vot6 dc = $high
set u = 0
foreach k 6 5 4 3 2 1 0
  if $k = 6
    alter vot6 dc = 0
  else
    alter vot{$k} dc = $high
  end
  op

  * keep the bit unless CMP says that the offset is positive at the trial code
  let cmp = v(cmp)
  if cmp < 0.1 * $high
    let trial = $u + 2 ^ $k
    set u = "$&trial"
  else
    if cmp > 0.9 * $high
      if $k = 6
        alter vot6 dc = $high
      else
        alter vot{$k} dc = 0
      end
    else
      echo "CMP reads $&cmp V at bit $k, between the rails"
      let count = $undecided + 1
      set undecided = "$&count"
    end
  end
end
let code = $u - 64
echo "cal_code = $&code"

* close the loop at the code found and judge the chain at 10 and 100 uA
alter vcal dc = 0
foreach level 10u 100u
  if $level = 10u
    set tag = ""
  else
    set tag = "_100ua"
  end
  alter Iref dc = $level
  op
  let newref = $level * $level / i(vin)
  alter Iref dc = $&newref
  op

  * judge VOUT against the sample's own load, with the load current metered
  let iin = i(vin)
  let load_ohm = v(load) / i(vload)
  let chain = 100 * (v(vout) / (iin * load_ohm / 2.15) - 1)
  let residual = 1000 * (v(vout) - v(load))
  echo "iin{$tag}_ua = $&iin"

  * refuse an undecided search or a wrong operating point
  if $undecided = 0 & abs(iin / $level - 1) < 0.005 & v(xopen.vcasn) > 0.3
    echo "residual_offset{$tag}_mv = $&residual"
    if $level = 10u
      echo "chain_cal_error_10ua_pct = $&chain"
    else
      echo "chain_cal_error_pct = $&chain"
    end
  else
    echo "search undecided or operating point not reached at $level, so the figures are reported as failing"
    echo "residual_offset{$tag}_mv = 1000"
    if $level = 10u
      echo "chain_cal_error_10ua_pct = 100"
    else
      echo "chain_cal_error_pct = 100"
    end
  end
end
.endc
.end
