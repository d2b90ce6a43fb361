bias startup
.include spice/aurim_bias.spice
.param pdon=1 vstart={vdd} ramp=1n
.option method=gear

* supply and power-down
Vdd vdda 0 pwl(0 {vstart} {ramp} {vdd})
Vpd pd 0 pwl(0 {pdon*vdd} 1u {pdon*vdd} 1.001u 0)

* bias and its loads
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda 0 aurim_bias
Vib ibias_diode ibias 0
XDIODE ibias_diode ibias_diode vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference unit, tracking unit and sense clamp
XRB rb sense 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRC sense vcasn rb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTB tb sense 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTC track vcasn tb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCLAMP sense clamp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads of the mirror
Cclamp clamp 0 20f
Csense sense 0 10p
Cvcasn vcasn 0 2.5p

.control
save v(vdda) v(clamp) v(vcasn) v(vcasp) i(vib)

* wake from a PD step at 1 us
tran 2n 6u
let core = i(vib)
let final = core[length(core)-1]
let deviation = abs(core/(final + 1e-12) - 1)
let final_pd_ua = final*1e6

* Report the whole run when the core never starts. A settling time taken
* against a final value of zero would pass at the PD edge.
if final > 3.5e-6
  meas tran pd_exit when deviation=0.05 cross=last
  let start_pd_us = (pd_exit - 1.001e-6)*1e6
  meas tran clamp_fall when v(clamp)=0.5*v(vdda) fall=1
  let clamp_release_us = (clamp_fall - 1.001e-6)*1e6
  meas tran vcasn_release find v(vcasn) at=clamp_fall
  let vcasn_final = v(vcasn)[length(core)-1]
  let vcasn_release_mv = (vcasn_release - vcasn_final)*1e3
  let vcasp_final = v(vcasp)[length(core)-1]
  let vcasp_offset = abs(v(vcasp) - vcasp_final)
  meas tran vcasp_exit when vcasp_offset=0.02 cross=last
  let vcasp_settle_us = (vcasp_exit - 1.001e-6)*1e6
else
  let start_pd_us = 6
  let clamp_release_us = 6
  let vcasn_release_mv = 0
  let vcasp_settle_us = 6
end
echo "start_pd_us = $&start_pd_us"
echo "start_us = $&start_pd_us"
echo "final_pd_ua = $&final_pd_ua"
echo "clamp_release_us = $&clamp_release_us"
echo "vcasp_settle_us = $&vcasp_settle_us"
echo "vcasn_release_mv = $&vcasn_release_mv"
destroy all

* supply ramp of 1 us with PD low
alterparam pdon = 0
alterparam vstart = 0
alterparam ramp = 1u
reset
save v(vdda) v(clamp) v(vcasn) v(vcasp) i(vib)
tran 1n 6u
let core = i(vib)
let final = core[length(core)-1]
let deviation = abs(core/(final + 1e-12) - 1)
if final > 3.5e-6
  meas tran ramp1_exit when deviation=0.05 cross=last
  let start_ramp1us_us = (ramp1_exit - 1u)*1e6
  if start_ramp1us_us < 0
    let start_ramp1us_us = 0
  end
else
  let start_ramp1us_us = 6
end
let final_ramp1us_ua = final*1e6
echo "start_ramp1us_us = $&start_ramp1us_us"
echo "start_us = $&start_ramp1us_us"
echo "final_ramp1us_ua = $&final_ramp1us_ua"
destroy all

* supply ramp of 100 us with PD low
alterparam pdon = 0
alterparam vstart = 0
alterparam ramp = 100u
reset
save v(vdda) v(clamp) v(vcasn) v(vcasp) i(vib)
tran 20n 105u
let core = i(vib)
let final = core[length(core)-1]
let deviation = abs(core/(final + 1e-12) - 1)
if final > 3.5e-6
  meas tran ramp100_exit when deviation=0.05 cross=last
  let start_ramp100us_us = (ramp100_exit - 100u)*1e6
  if start_ramp100us_us < 0
    let start_ramp100us_us = 0
  end
else
  let start_ramp100us_us = 105
end
let final_ramp100us_ua = final*1e6
echo "start_ramp100us_us = $&start_ramp100us_us"
echo "start_us = $&start_ramp100us_us"
echo "final_ramp100us_ua = $&final_ramp100us_ua"
destroy all
.endc
.end
