buffer step and wake
.include spice/aurim_buffer.spice

* corner bias current
.param ibias_ref = {vdd < 1.7 ? 5u : (vdd > 1.9 ? 19u : 10u)}

* supplies, input step and power-down pulse
Vsupply vdda 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vin inp 0 PWL(0 0 0.5u 0 0.501u 0.2)
Vpd pd 0 PWL(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
Vpd_b pd_b 0 PWL(0 {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd})

* bias sink, left on through power-down
Iref ref_supply ref_gate {ibias_ref}
XMref ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower
Xbuffer inp out out ibias pd pd_b 0 cmp 0 0 0 0 0 0 0 vdda 0 aurim_buffer
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.option method=gear

.control
save v(out) v(inp)
tran 0.2n 4.5u 0 0.5n

* settle to 1 % of the 0.2 V step
let band = abs(v(out) - 0.2)
meas tran step_final find v(out) at=1.4u
meas tran wake_final find v(out) at=4.4u
let step_exit = 1.4u
let wake_exit = 4.4u
meas tran step_exit when band=2m cross=last from=0.5u to=1.4u
meas tran wake_exit when band=2m cross=last from=3u to=4.4u

* Report the window length when the output never reaches its band.
if abs(step_final - 0.2) > 2m
  let step_exit = 1.4u
end
if abs(wake_final - 0.2) > 2m
  let wake_exit = 4.4u
end
let step_settle_us = (step_exit - 0.501u)*1e6
let wake_settle_us = (wake_exit - 3u)*1e6
echo "step_settle_us = $&step_settle_us"
echo "wake_settle_us = $&wake_settle_us"
.endc
.end
