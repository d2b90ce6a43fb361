budget noise
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.include spice/aurim_buffer.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice
.param iin=100u
.csparam target={iin}

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vpd pd 0 0

* noiseless input with the sense device's output resistance
Inoise domain iin_src dc {iin} ac 1
Rsource domain iin_src 150k noisy=0
Vin iin_src sense 0

* whole chain, mirror and fold outputs metered
Xopen sense out x fold load load vout vout ibias ibias pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vmirror out x 0
Vfold fold load 0
Xadc vout adc_load

* current meters as noiseless voltages, 1 V per A
Hmirror mirror_current 0 Vmirror 1
Hfold fold_current 0 Vfold 1

.control
save all

* trim the source so that iin flows in
* Repeat the step, because the leak through the source resistance moves with SENSE, which
* one step leaves 5 % off at 5 uA.
op
repeat 3
  let newsource = @inoise[dc] - (i(vin) - target)
  alter Inoise dc = $&newsource
  op
end
let iin = i(vin)
let vcasn = v(xopen.vcasn)
let load_ohm = v(load) / i(vfold)
let fold_gain = i(vfold) / -i(vmirror)
let buffer_gain = v(vout) / v(load)
let error = 100 * (v(vout) / (iin * load_ohm / 2.15) - 1)
echo "iin_ua = $&iin"
echo "op_vcasn_v = $&vcasn"
echo "op_output_error_pct = $&error"

* refuse a dead or wrong operating point
if abs(error) < 2 & abs(iin / target - 1) < 0.005 & vcasn > 0.3
  echo "load_ohm = $&load_ohm"
  echo "fold_gain = $&fold_gain"
  echo "buffer_gain = $&buffer_gain"

  * print every device's share at each block's own output, 1 kHz to 1 MHz
  * The last argument makes ngspice keep each device's integrated noise, which the budget
  * sums by block from the printed lines between the markers.
  noise v(mirror_current) Inoise dec 20 1k 1meg 1
  echo "contributions begin mirror_current"
  print all
  echo "contributions end"
  noise v(fold_current) Inoise dec 20 1k 1meg 1
  echo "contributions begin fold_current"
  print all
  echo "contributions end"
  noise v(load) Inoise dec 20 1k 1meg 1
  echo "contributions begin load_voltage"
  print all
  echo "contributions end"
  noise v(vout) Inoise dec 20 1k 1meg 1
  echo "contributions begin vout_voltage"
  print all
  echo "contributions end"
  let total = onoise_total * 1e6
  echo "chain_noise_uvrms = $&total"
else
  echo "operating point not reached, so the noise is reported as 1 V"
  echo "chain_noise_uvrms = 1e6"
end
.endc
.end
