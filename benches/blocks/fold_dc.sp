fold dc
.include spice/aurim_bias.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.param iout=46u vforce=10m pdon=0

* supply and bias
Vdd vdda 0 dc {vdd} ac 1
Vpd pd 0 {pdon*vdd}
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp vdda 0 aurim_bias
Vib ibias vdda 0

* fold into its real load
Ix x 0 {iout}
Xfold x load vcasp pd_b vdda 0 aurim_fold
Vm load top 0
Xload top 0 aurim_load

* second fold into a forced LOAD level
Ix2 x2 0 {iout}
Xfold2 x2 load2 vcasp pd_b vdda 0 aurim_fold
Vforce load2 0 {vforce}

.option method=gear

.control
* gain and its threshold-mismatch sigma at three currents
* The sigma takes gm/I of one output finger, 5.86 mV um and two mains of 1400 um^2 each.
alterparam iout = 2.3u
reset
op
let gain_pct = (i(vm)/2.3u - 1)*100
echo "gain_error_low_pct = $&gain_pct"
let sigma_pct = @m.xfold.xmo1.msky130_fd_pr__pfet_01v8[gm]/@m.xfold.xmo1.msky130_fd_pr__pfet_01v8[id]*5.86e-3/sqrt(700)*100
echo "gain_sigma_low_pct = $&sigma_pct"
destroy all

alterparam iout = 46u
reset
op
let gain_pct = (i(vm)/46u - 1)*100
echo "gain_error_mid_pct = $&gain_pct"
let sigma_pct = @m.xfold.xmo1.msky130_fd_pr__pfet_01v8[gm]/@m.xfold.xmo1.msky130_fd_pr__pfet_01v8[id]*5.86e-3/sqrt(700)*100
echo "gain_sigma_mid_pct = $&sigma_pct"
destroy all

alterparam iout = 93u
reset
op
let gain_pct = (i(vm)/93u - 1)*100
echo "gain_error_full_pct = $&gain_pct"
let sigma_pct = @m.xfold.xmo1.msky130_fd_pr__pfet_01v8[gm]/@m.xfold.xmo1.msky130_fd_pr__pfet_01v8[id]*5.86e-3/sqrt(700)*100
echo "gain_sigma_full_pct = $&sigma_pct"
destroy all

* headroom at full scale
alterparam iout = 93u
reset
op
let vx_v = v(x)
let vcasp_v = v(vcasp)
let main_diode_mv = (v(vdda) - v(xfold.pa) - @m.xfold.xmd1.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let main_output_mv = (v(vdda) - v(xfold.pb) - @m.xfold.xmo1.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let cascode_diode_mv = (v(xfold.pa) - v(x) - @m.xfold.xcd.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let cascode_output_mv = (v(xfold.pb) - v(load) - @m.xfold.xco.msky130_fd_pr__pfet_01v8[vdsat])*1e3
echo "vx_93u_v = $&vx_v"
echo "vcasp_v = $&vcasp_v"
echo "main_diode_margin_mv = $&main_diode_mv"
echo "main_output_margin_mv = $&main_output_mv"
echo "cascode_diode_margin_mv = $&cascode_diode_mv"
echo "cascode_output_margin_mv = $&cascode_output_mv"
destroy all

* gain with LOAD held at both ends of its range
foreach held 10 460
  alterparam vforce = {$held*1e-3}
  alterparam iout = 2.3u
  reset
  op
  let gain_pct = (i(vforce)/2.3u - 1)*100
  echo "gain_error_low_at_{$held}mv_pct = $&gain_pct"
  destroy all
  alterparam iout = 93u
  reset
  op
  let gain_pct = (i(vforce)/93u - 1)*100
  echo "gain_error_full_at_{$held}mv_pct = $&gain_pct"
  destroy all
end

* supply rejection at 46 uA
* Check the bias first. A dead bias leaves VCASP at VDDA, an empty fold and a
* rejection that looks excellent, so print 0 dB in that case.
alterparam iout = 46u
alterparam vforce = 10m
reset
op
let headroom = v(vdda) - v(vcasp)
set alive = $&headroom
destroy all
ac lin 1 1meg 1meg
let load_db = db(mag(v(load)))
let vcasp_db = db(mag(v(vdda) - v(vcasp)))
if $alive < 0.8
  let load_db = 0
end
echo "fold_supply_1mhz_db = $&load_db"
echo "vcasp_error_1mhz_db = $&vcasp_db"

* take the power-down LOAD current from a transient with no input
alterparam iout = 0
alterparam pdon = 1
reset
tran 10n 2u
let load_na = i(vm)*1e9
meas tran load_powerdown_na avg load_na from=1.5u to=2u
.endc
.end
