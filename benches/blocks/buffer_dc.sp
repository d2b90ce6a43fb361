buffer block at its operating point
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_buffer.spice
.param iin=100u design_figures=1 device_figures=0

* supplies and power-down
* The bias runs from its own source, so that the buffer's supply current is read alone.
Vsupply vdda 0 {vdd}
Vsupply_b vdda_b 0 {vdd}
Vbias_supply vdda_bias 0 {vdd}
Vpd pd 0 PWL(0 0 4u 0 4.01u {vdd})
Vin inp 0 0.2
Vdesign design 0 {design_figures}
Vdevice device 0 {device_figures}

* bias block with the mirror on its TRACK input
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda_bias 0 aurim_bias
Iin 0 sense {iin}
Xmirror sense out track vcasn clamp 0 aurim_mirror
Vout_hold out 0 {vdd/2}

* follower with voltage injection
Xbuffer_a inp inn_a out_a ibias pd_buf pd_b 0 cmp_a 0 0 0 0 0 0 0 vdda 0 aurim_buffer
Vinj_a inn_a out_a dc 0 ac 1
XCload_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* twin with current injection, on its own bias
Xbias_b 0 track_b vcasn_b vcasp_b ibias_b pd_buf_b pd_b_b clamp_b rdy_b sense_b vbp_b hold_b vdda_bias 0 aurim_bias
Iin_b 0 sense_b {iin}
Xmirror_b sense_b out_b_mirror track_b vcasn_b clamp_b 0 aurim_mirror
Vout_hold_b out_b_mirror 0 {vdd/2}
Xbuffer_b inp inn_b out_b ibias_b pd_buf_b pd_b_b 0 cmp_b 0 0 0 0 0 0 0 vdda_b 0 aurim_buffer
Vinj_b inn_b out_b dc 0 ac 0
Iinj_b 0 inn_b dc 0 ac 1
XCload_b out_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.option method=gear

.control
* bias seen by the buffer
op
echo "sense_v = $&v(sense)"
echo "vcasn_v = $&v(vcasn)"
echo "ibias_v = $&v(ibias)"
echo "twin_ibias_v = $&v(ibias_b)"

* first stage at LOAD's nominal level, from its devices
* The model takes the trim step and the offset sigma from the pair's gm and current on the INP
* side, the tail, the loads and the trim sink. A drawn buffer's devices are renumbered, so the
* model's bench runs this part alone, on the schematic buffer, and the rest on the run's cells.
if @vdevice[dc] > 0.5
  let level = @iin[dc] * 2000
  set nominal_level = "$&level"
  alter vin dc = $nominal_level
  op
  let pair_gm = @m.xbuffer_a.xminp1.msky130_fd_pr__pfet_01v8[gm] + @m.xbuffer_a.xminp2.msky130_fd_pr__pfet_01v8[gm]
  let pair_id = @m.xbuffer_a.xminp1.msky130_fd_pr__pfet_01v8[id] + @m.xbuffer_a.xminp2.msky130_fd_pr__pfet_01v8[id]
  let tail_id = @m.xbuffer_a.xmtail1.msky130_fd_pr__pfet_01v8[id] + @m.xbuffer_a.xmtail2.msky130_fd_pr__pfet_01v8[id]
  echo "pair_side_gm_s = $&pair_gm"
  echo "pair_side_id_a = $&pair_id"
  echo "tail_id_a = $&tail_id"
  echo "bottom_gm_s = $&@m.xbuffer_a.xmbottom_right.msky130_fd_pr__nfet_01v8[gm]"
  echo "top_gm_s = $&@m.xbuffer_a.xmtop_right.msky130_fd_pr__pfet_01v8[gm]"
  echo "trim_sink_id_a = $&@m.xbuffer_a.xmtrim_sink.msky130_fd_pr__nfet_01v8[id]"
  quit
end

* offset and loop gain a quarter below and above LOAD's nominal level
* The model reads the systematic offset and the DC loop gain from these two levels.
let level = @iin[dc] * 2000 * 0.75
set low_level = "$&level"
let level = @iin[dc] * 2000 * 1.25
set high_level = "$&level"
alter vin dc = $low_level
op
let offset = (v(out_a) - v(inp)) * 1e3
echo "inp_low_v = $&v(inp)"
echo "offset_low_mv = $&offset"
ac lin 1 1 1
let tv = -v(out_a)/v(inn_a)
let ti = i(vinj_b)/(1 - i(vinj_b))
let loop_gain = db((tv*ti - 1)/(tv + ti + 2))
echo "loop_gain_low_db = $&loop_gain"

alter vin dc = $high_level
op
let offset = (v(out_a) - v(inp)) * 1e3
echo "inp_high_v = $&v(inp)"
echo "offset_high_mv = $&offset"
ac lin 1 1 1
let tv = -v(out_a)/v(inn_a)
let ti = i(vinj_b)/(1 - i(vinj_b))
let loop_gain = db((tv*ti - 1)/(tv + ti + 2))
echo "loop_gain_high_db = $&loop_gain"

* design figures, which the model does not read
if @vdesign[dc] < 0.5
  quit
end

set levels = ( 8.6m 20m 36m 200m 460m )
set tags = ( _8p6mv _20mv _36mv _200mv _460mv )

* errors and loop gain at each level
* Keep the counter in the constant plot, where it outlives each analysis.
setplot const
let k = 1
while k <= 5
  set level = $levels[$&k]
  set tag = $tags[$&k]
  alter vin dc = $level
  op
  let error = (v(out_a)/v(inp) - 1)*100
  echo "error{$tag}_pct = $&error"
  ac lin 1 1 1

  * Combine the voltage and current injections by Middlebrook's formula.
  let tv = -v(out_a)/v(inn_a)
  let ti = i(vinj_b)/(1 - i(vinj_b))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_gain = db(loop)
  echo "loop_gain{$tag}_db = $&loop_gain"
  let k = k + 1
end

* idle current at zero input, then power-down through the bias block
alter vin dc = 0
save i(vsupply) v(out_a)
tran 10n 8u
let supply = -i(vsupply)
meas tran supply_idle avg supply from=3u to=4u
meas tran supply_off avg supply from=7u to=8u
meas tran out_off find v(out_a) at=8u
let idle_ua = supply_idle*1e6
let powerdown_ua = supply_off*1e6
echo "idle_ua = $&idle_ua"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
