fold block at its operating point
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.param iin=100u vforce=0.2 pdon=0 design_figures=1

* supply and bias
Vdd vdda 0 dc {vdd} ac 1
Vpd pd 0 {pdon*vdd}
Vdesign design 0 {design_figures}
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda 0 aurim_bias

* mirror on X, fold into its real load
Iin 0 sensed {iin}
Vin sensed sense 0
Xmirror sense out track vcasn clamp 0 aurim_mirror
Vx out x 0
CWX x 0 2f
Xfold x load vcasp pd_b vbp hold vdda 0 aurim_fold
Vm load top 0
Xload top 0 aurim_load

* twin into a forced LOAD level
Xbias_forced 0 track_forced vcasn_forced vcasp_forced ibias_forced pd_buf_forced pd_b_forced clamp_forced rdy_forced sense_forced vbp_forced hold_forced vdda 0 aurim_bias
Iin_forced 0 sense_forced {iin}
Xmirror_forced sense_forced out_forced track_forced vcasn_forced clamp_forced 0 aurim_mirror
Vx_forced out_forced x_forced 0
Xfold_forced x_forced load_forced vcasp_forced pd_b_forced vbp_forced hold_forced vdda 0 aurim_fold
Vforce load_forced 0 {vforce}

.option method=gear

.control
* operating point with the real load
op
let x_current = -i(vx)
let gain_pct = (i(vm) / x_current - 1) * 100
let load_ohm = v(load) / i(vm)
echo "sense_v = $&v(sense)"
echo "vcasn_v = $&v(vcasn)"
echo "x_v = $&v(x)"
echo "pa_v = $&v(xfold.pa)"
echo "pb_v = $&v(xfold.pb)"
echo "vcasp_v = $&v(vcasp)"
echo "load_v = $&v(load)"
echo "load_ohm = $&load_ohm"
echo "gain_error_pct = $&gain_pct"

* gain with LOAD forced a quarter below and above its nominal level
* The two levels give the model the gain's slope against LOAD.
let level = @iin[dc] * 2000 * 0.75
set low_level = "$&level"
let level = @iin[dc] * 2000 * 1.25
set high_level = "$&level"
alter Vforce dc = $low_level
op
let gain_pct = (i(vforce) / -i(vx_forced) - 1) * 100
echo "load_low_v = $&v(load_forced)"
echo "gain_error_load_low_pct = $&gain_pct"
alter Vforce dc = $high_level
op
let gain_pct = (i(vforce) / -i(vx_forced) - 1) * 100
echo "load_high_v = $&v(load_forced)"
echo "gain_error_load_high_pct = $&gain_pct"
echo "forced_x_v = $&v(x_forced)"

* design figures, which the model does not read
if @vdesign[dc] < 0.5
  quit
end

* gain and its threshold-mismatch sigma at 5, 100 and 200 uA in
* Take the mains' gm/I at X from inputs 5 % either side, as the log of the current ratio over the
* change of VSG, since the extracted fold's devices cannot be probed. The sigma takes 5.86 mV um
* and two mains of 1400 um^2 each.
set levels = ( 5e-6 100e-6 200e-6 )
set tags = ( low mid full )
setplot const
let k = 1
while k <= 3
  set level = $levels[$&k]
  set tag = $tags[$&k]
  alterparam iin = {$level*0.95}
  reset
  op
  let x_current = -i(vx)
  let vsg = v(vdda) - v(x)
  set current_below = "$&x_current"
  set vsg_below = "$&vsg"
  alterparam iin = {$level*1.05}
  reset
  op
  let gm_over_i = ln(-i(vx) / $current_below) / (v(vdda) - v(x) - $vsg_below)
  set gm_over_i = "$&gm_over_i"
  alterparam iin = $level
  reset
  op
  let gain_pct = (i(vm) / -i(vx) - 1) * 100
  let sigma_pct = $gm_over_i * 5.86e-3 / sqrt(700) * 100
  echo "gain_error_{$tag}_pct = $&gain_pct"
  echo "gain_sigma_{$tag}_pct = $&sigma_pct"
  let k = k + 1
end

* headroom at full scale, 200 uA in and 93 uA at X
* Read each device's VSD from labelled nets, for the same reason.
let vx_v = v(x)
let main_diode_mv = (v(vdda) - v(xfold.pa))*1e3
let main_output_mv = (v(vdda) - v(xfold.pb))*1e3
let cascode_diode_mv = (v(xfold.pa) - v(x))*1e3
let cascode_output_mv = (v(xfold.pb) - v(load))*1e3
echo "vx_93u_v = $&vx_v"
echo "main_diode_vsd_mv = $&main_diode_mv"
echo "main_output_vsd_mv = $&main_output_mv"
echo "cascode_diode_vsd_mv = $&cascode_diode_mv"
echo "cascode_output_vsd_mv = $&cascode_output_mv"

* gain with LOAD held at both ends of its range
foreach held 10 460
  alterparam vforce = {$held*1e-3}
  alterparam iin = 5u
  reset
  op
  let gain_pct = (i(vforce) / -i(vx_forced) - 1) * 100
  echo "gain_error_low_at_{$held}mv_pct = $&gain_pct"
  alterparam iin = 200u
  reset
  op
  let gain_pct = (i(vforce) / -i(vx_forced) - 1) * 100
  echo "gain_error_full_at_{$held}mv_pct = $&gain_pct"
end

* supply rejection from VDDA to LOAD at 1 MHz, 100 uA in
* Check the bias first. A dead bias leaves VCASP at VDDA, an empty fold and a
* rejection that looks excellent, so print 0 dB in that case.
alterparam iin = 100u
reset
op
let headroom = v(vdda) - v(vcasp)
set alive = $&headroom
ac lin 1 1meg 1meg
let load_db = db(mag(v(load)))
let vcasp_db = db(mag(v(vdda) - v(vcasp)))
if $alive < 0.8
  let load_db = 0
end
echo "fold_supply_1mhz_db = $&load_db"
echo "vcasp_error_1mhz_db = $&vcasp_db"

* take the power-down LOAD current from a transient with no input
alterparam iin = 0
alterparam pdon = 1
reset
tran 10n 2u
let load_na = i(vm)*1e9
meas tran load_powerdown_na avg load_na from=1.5u to=2u
.endc
.end
