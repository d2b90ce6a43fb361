bias dc
.include spice/aurim_bias.spice
.param iin=0

* supplies
Vdd vdda 0 {vdd}
Vbench vbench 0 {vdd}
Vpd pd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

* bias under test
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda 0 aurim_bias

* buffer reference diode
Vib ibias_diode ibias 0
XDIODE ibias_diode ibias_diode vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference unit stack and tracking unit
Iref vsense sense {iin/21.5}
XRB rb sense 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRC sense vcasn rb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTB tb sense 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTC track vcasn tb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vsense vsense 0 {vdd}

.option method=gear

.control
save vdda i(vdd) i(vib) v(vcasn) v(vcasp) v(clamp)

* take power-down and idle currents from a wake transient with zero input
tran 2n 8u
let supply_na = -i(vdd)*1e9
let supply_ua = -i(vdd)*1e6
let reference_ua = i(vib)*1e6
meas tran powerdown_na avg supply_na from=1.5u to=2u
meas tran idle_ua avg supply_ua from=7.5u to=8u
meas tran ibias_idle_ua avg reference_ua from=7.5u to=8u
destroy all

* operating point at zero input
* The buffer's reference diode carries the copy of the core current that the bias sinks at IBIAS.
op
let ibias_ua = i(vib)*1e6
let vcasp_v = v(vcasp)
let vcasn_v = v(vcasn)
let clamp_v = v(clamp)
echo "ibias_ua = $&ibias_ua"
echo "vcasp_v = $&vcasp_v"
echo "vcasn_v = $&vcasn_v"
echo "clamp_v = $&clamp_v"
destroy all

* sweep the input and check both unit devices
foreach level 5 20 200
  alterparam iin = {$level*1e-6}
  reset
  op
  let vcasn_v = v(vcasn)
  let bottom_mv = (v(rb) - @m.xrb.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let cascode_mv = (v(sense) - v(rb) - @m.xrc.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let track_v = v(track)
  echo "vcasn_{$level}u_v = $&vcasn_v"
  echo "bottom_margin_{$level}u_mv = $&bottom_mv"
  echo "cascode_margin_{$level}u_mv = $&cascode_mv"
  echo "track_{$level}u_v = $&track_v"
  destroy all
end
.endc
.end
