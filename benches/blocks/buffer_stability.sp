buffer stability
.include spice/aurim_buffer.spice
.include spice/aurim_load.spice

* corner bias current
.param ibias_ref = {vdd < 1.7 ? 5u : (vdd > 1.9 ? 19u : 10u)}

* supplies
Vsupply vdda 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vin level 0 0.2

* bias sinks
Iref_a ref_supply ref_a {ibias_ref}
XMref_a ref_a ref_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_a ibias_a ref_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref_b ref_supply ref_b {ibias_ref}
XMref_b ref_b ref_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_b ibias_b ref_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load resistor as the source, returned to the level
Xsource_a inp_a level aurim_load
Xsource_b inp_b level aurim_load

* follower with voltage injection at INN
Xbuffer_a inp_a inn_a out_a ibias_a 0 vdda 0 cmp_a 0 0 0 0 0 0 0 vdda 0 aurim_buffer
Vinj_a inn_a out_a dc 0 ac 1
XCload_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* twin with current injection at INN
Xbuffer_b inp_b inn_b out_b ibias_b 0 vdda 0 cmp_b 0 0 0 0 0 0 0 vdda 0 aurim_buffer
Vinj_b inn_b out_b dc 0 ac 0
Iinj_b 0 inn_b dc 0 ac 1
XCload_b out_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set levels = ( 10m 200m 460m )
set tags = ( _10mv _200mv _460mv )

* loop gain by Middlebrook's double injection, then again with 2 mV more in
let k = 1
while k <= 3
  set level = $levels[$&k]
  set tag = $tags[$&k]
  let step = 0
  while step < 2
    let shifted = $level + 2m*step
    alter vin dc = $&shifted
    op
    let out_error = (v(out_a)/v(level) - 1)*100
    if step = 0
      set out_error = "$&out_error"
    end
    ac dec 40 1 10g

    * Combine the voltage and current injections by Middlebrook's formula.
    let tv = -v(out_a)/v(inn_a)
    let ti = i(vinj_b)/(1 - i(vinj_b))
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let unity_gain_hz = 0
    let loop_phase_at_unity = -180
    meas ac unity_gain_hz when loop_db=0 fall=1
    meas ac loop_phase_at_unity find loop_phase at=unity_gain_hz
    let margin = 180 + loop_phase_at_unity
    if step = 0
      let unity_gain = unity_gain_hz/1e6
      set phase_margin = "$&margin"
      set unity_gain = "$&unity_gain"
    else
      let shift = abs(margin - $phase_margin)
      set shift = "$&shift"
    end
    let step = step + 1
  end
  echo "out_error{$tag}_pct = $out_error"
  echo "phase_margin_deg = $phase_margin"
  echo "unity_gain_mhz = $unity_gain"
  echo "phase_margin{$tag}_deg = $phase_margin"
  echo "unity_gain{$tag}_mhz = $unity_gain"
  echo "margin_shift_2mv{$tag}_deg = $shift"
  let k = k + 1
end
.endc
.end
