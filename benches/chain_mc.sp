AURIM chain mismatch
.include spice/aurim.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver

* whole chain, mirror output and load current metered
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed sense 0
Xopen sense out x fold load load vout vout ibias ibias pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vmirror out x 0
Vload fold load 0
Xadc vout adc_load

.control
save all

foreach level 100u 10u
  if $level = 100u
    set tag = ""
  else
    set tag = "_10ua"
  end

  * trim the reference so that the level flows in
  alter Iref dc = $level
  op
  let newref = $level * $level / i(vin)
  alter Iref dc = $&newref
  op

  * split VOUT's error into the mirror, the fold and the buffer
  * Judge VOUT against the sample's own load, so that the load's spread stays out of the chain's.
  let iin = i(vin)
  let load_ohm = v(load) / i(vload)
  let mirror_ratio = -i(vmirror) / iin
  let fold_ratio = i(vload) / -i(vmirror)
  let chain = 100 * (v(vout) / (iin * load_ohm / 2.15) - 1)
  let mirror = 100 * (mirror_ratio * 2.15 - 1)
  let fold = 100 * (fold_ratio - 1)
  let buffer = 100 * (v(vout) / v(load) - 1)
  let offset = 1000 * (v(vout) - v(load))
  let load_kohm = load_ohm / 1000
  echo "iin{$tag}_ua = $&iin"

  * refuse a dead or wrong operating point
  if abs(iin / $level - 1) < 0.005 & v(xopen.vcasn) > 0.3
    echo "chain_error{$tag}_pct = $&chain"
    echo "mirror_error{$tag}_pct = $&mirror"
    echo "fold_error{$tag}_pct = $&fold"
    echo "buffer_error{$tag}_pct = $&buffer"
    echo "buffer_offset{$tag}_mv = $&offset"
    if $level = 100u
      echo "fold_ratio = $&fold_ratio"
      echo "load_kohm = $&load_kohm"
    end
  else
    echo "operating point not reached at $level, so the chain error is reported as 100 %"
    echo "chain_error{$tag}_pct = 100"
  end
end
.endc
.end
