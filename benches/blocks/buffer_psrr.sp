buffer supply rejection
.include spice/aurim_buffer.spice
.include spice/aurim_load.spice

* corner bias current
.param ibias_ref = {vdd < 1.7 ? 5u : (vdd > 1.9 ? 19u : 10u)}

* ripple on the buffer supply only
Vsupply vdda 0 dc {vdd} ac 1
Vref_supply ref_supply 0 {vdd}
Vin level 0 0.2

* bias sink
Iref ref_supply ref_gate {ibias_ref}
XMref ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower fed through the load resistor
Xsource inp level aurim_load
Xbuffer inp out out ibias 0 vdda 0 cmp 0 0 0 0 0 0 0 vdda 0 aurim_buffer
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set levels = ( 10m 200m 460m )
set tags = ( _10mv _200mv _460mv )

* rejection at each level, zero when the follower is off its level
let k = 1
while k <= 3
  set level = $levels[$&k]
  set tag = $tags[$&k]
  alter vin dc = $level
  op
  let out_error = (v(out)/v(level) - 1)*100
  set out_error = "$&out_error"
  ac lin 1 1meg 1meg
  let rejection = -db(v(out))
  set at_1mhz = "$&rejection"
  ac lin 1 100meg 100meg
  let rejection = -db(v(out))
  set at_100mhz = "$&rejection"
  if abs($out_error) > 2
    set at_1mhz = 0
    set at_100mhz = 0
  end
  echo "out_error{$tag}_pct = $out_error"
  echo "psrr_1mhz{$tag}_db = $at_1mhz"
  echo "psrr_100mhz{$tag}_db = $at_100mhz"
  if k = 2
    echo "psrr_1mhz_db = $at_1mhz"
    echo "psrr_100mhz_db = $at_100mhz"
  end
  let k = k + 1
end
.endc
.end
