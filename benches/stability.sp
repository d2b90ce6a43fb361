AURIM buffer loop stability
.include spice/aurim.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver

* the same input current into both twins
Iref_a ref_a 0 100u
Xsense_a sensed_a ref_a domain sense_source
Vin_a sensed_a iin_a 0
Iref_b ref_b 0 100u
Xsense_b sensed_b ref_b domain sense_source
Vin_b sensed_b iin_b 0

* twin with voltage injection at INN
Xopen_a iin_a x_a x_a load_a load_a inp_a out_a inn_a ibias_a ibias_a pd vdda 0 0 cmp_a rdy_a 0 0 0 0 0 0 0 aurim_open
Vshift_a inp_a load_a 0
Vinj_a inn_a out_a dc 0 ac 1
Xadc_a out_a adc_load

* twin with current injection at INN
Xopen_b iin_b x_b x_b load_b load_b inp_b out_b inn_b ibias_b ibias_b pd vdda 0 0 cmp_b rdy_b 0 0 0 0 0 0 0 aurim_open
Vshift_b inp_b load_b 0
Vinj_b inn_b out_b dc 0 ac 0
Iinj_b 0 inn_b dc 0 ac 1
Xadc_b out_b adc_load

.control
set levels = ( 5u 100u 200u )
set tags = ( _5ua _100ua _200ua )

* loop gain by Middlebrook's double injection, then again with 2 mV more at INP
let k = 1
while k <= 3
  set level = $levels[$&k]
  set tag = $tags[$&k]
  alter Iref_a dc = $level
  alter Iref_b dc = $level
  let step = 0
  while step < 2
    let shift = 2m * step
    alter Vshift_a dc = $&shift
    alter Vshift_b dc = $&shift
    op
    if step = 0
      let vout_level = v(out_a)
      let vcasn_level = v(xopen_a.vcasn)
      set vout_level = "$&vout_level"
      set alive = "$&vcasn_level"
    end
    ac dec 40 1 10g

    * combine the two injections
    let tv = -v(out_a) / v(inn_a)
    let ti = i(vinj_b) / (1 - i(vinj_b))
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    let unity_gain_hz = 0
    let loop_phase_at_unity = -180
    meas ac unity_gain_hz when loop_db=0 fall=1
    meas ac loop_phase_at_unity find loop_phase at=unity_gain_hz
    meas ac loop_gain_dc_db find loop_db at=10
    let margin = 180 + loop_phase_at_unity
    if step = 0
      let unity_gain = unity_gain_hz / 1e6
      set phase_margin = "$&margin"
      set unity_gain = "$&unity_gain"
      set loop_gain = "$&loop_gain_dc_db"
    else
      let moved = abs(margin - $phase_margin)
      set moved = "$&moved"
    end
    let step = step + 1
  end
  echo "vout{$tag}_v = $vout_level"
  echo "loop_gain{$tag}_db = $loop_gain"
  echo "unity_gain{$tag}_mhz = $unity_gain"
  echo "margin_moved_deg = $moved"

  * refuse a dead bias
  if $alive > 0.3
    echo "phase_margin_deg = $phase_margin"
  else
    echo "bias never started, so the phase margin is reported as 0"
    echo "phase_margin_deg = 0"
  end
  let k = k + 1
end
.endc
.end
