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
CWX x 0 40f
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

* replicas of both sides
* Copy X, VCASP and LOAD into a bench replica of each side, whose eight mains and cascode settle
* their middle node at PA or PB. A drawn fold's devices are renumbered and its middle nodes are
* not labelled in the macro, so the bench reads neither.
Ex_copy x_copy 0 x 0 1
Evcasp_copy vcasp_copy 0 vcasp 0 1
Eload_copy load_copy 0 load 0 1
XMmain_diode pa x_copy vdda vdda sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 m=8
XMmain_output pb x_copy vdda vdda sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 m=8
XMcascode_diode x_copy vcasp_copy pa vdda sky130_fd_pr__pfet_01v8 L=0.25 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMcascode_output load_copy vcasp_copy pb vdda sky130_fd_pr__pfet_01v8 L=0.25 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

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
echo "pa_v = $&v(pa)"
echo "pb_v = $&v(pb)"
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
* The sigma takes the output mains' gm/I, 5.86 mV um and two mains of 1400 um^2 each.
set levels = ( 5u 100u 200u )
set tags = ( low mid full )
setplot const
let k = 1
while k <= 3
  set level = $levels[$&k]
  set tag = $tags[$&k]
  alterparam iin = $level
  reset

  * take the output mains' gm/I from the input 2 % below and above its level
  let current = @iin[dc] * 0.98
  alter Iin dc = $&current
  op
  let value = ln(i(vm))
  set log_low = "$&value"
  let value = v(vdda) - v(x)
  set gate_low = "$&value"
  let current = @iin[dc] / 0.98 * 1.02
  alter Iin dc = $&current
  op
  let value = ln(i(vm))
  set log_high = "$&value"
  let value = v(vdda) - v(x)
  set gate_high = "$&value"

  * return to the level itself
  let current = @iin[dc] / 1.02
  alter Iin dc = $&current
  op
  let gain_pct = (i(vm) / -i(vx) - 1) * 100
  let gm_id = ($log_high - $log_low) / ($gate_high - $gate_low)
  let sigma_pct = gm_id*5.86e-3/sqrt(700)*100
  echo "gain_error_{$tag}_pct = $&gain_pct"
  echo "gain_sigma_{$tag}_pct = $&sigma_pct"
  let k = k + 1
end

* headroom at full scale, 200 uA in and 93 uA at X, with VDSAT from the replicas
let vx_v = v(x)
let main_diode_mv = (v(vdda) - v(pa) - abs(@m.xmmain_diode.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let main_output_mv = (v(vdda) - v(pb) - abs(@m.xmmain_output.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let cascode_diode_mv = (v(pa) - v(x) - abs(@m.xmcascode_diode.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let cascode_output_mv = (v(pb) - v(load) - abs(@m.xmcascode_output.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "vx_93u_v = $&vx_v"
echo "main_diode_margin_mv = $&main_diode_mv"
echo "main_output_margin_mv = $&main_output_mv"
echo "cascode_diode_margin_mv = $&cascode_diode_mv"
echo "cascode_output_margin_mv = $&cascode_output_mv"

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
