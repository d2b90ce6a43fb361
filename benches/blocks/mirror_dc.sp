mirror block at its operating point
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.param iin=100u

* supply
Vdd vdda 0 {vdd}

* mirror on its own bias, with the fold on X
Xbias 0 track_bias vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda 0 aurim_bias
Vtrack track_bias track 0
Iin 0 sensed {iin}
Vin sensed sense 0
Xmirror sense out track vcasn clamp 0 aurim_mirror
Vout out x 0
Xfold x load vcasp pd_b vbp hold vdda 0 aurim_fold
Xload load 0 aurim_load

* twin with OUT held by a source
Xbias_held 0 track_held vcasn_held vcasp_held ibias_held pd_buf_held pd_b_held clamp_held rdy_held sense_held vbp_held hold_held vdda 0 aurim_bias
Iin_held 0 sense_held {iin}
Xmirror_held sense_held out_held track_held vcasn_held clamp_held 0 aurim_mirror
Vhold out_held 0 0.5

.control
op
let iin = i(vin)
let ratio = -i(vout) / iin
let track_ratio = i(vtrack) / iin
let x_v = v(x)
echo "track_ratio = $&track_ratio"
echo "ratio = $&ratio"
echo "sense_v = $&v(sense)"
echo "vcasn_v = $&v(vcasn)"
echo "x_v = $&x_v"
set x_level = "$&x_v"
let below = x_v - 0.01
set x_below = "$&below"
let above = x_v + 0.01
set x_above = "$&above"
let middle = (x_v + v(sense_held)) / 2
let below = middle - 0.01
set middle_below = "$&below"
let above = middle + 0.01
set middle_above = "$&above"
let sense_held = v(sense_held)
set sense_level = "$&sense_held"

* ratio with OUT at the SENSE voltage
alter Vhold dc = $sense_level
op
let ratio_at_sense = -i(vhold) / @iin_held[dc]
echo "ratio_at_sense = $&ratio_at_sense"
echo "held_vcasn_v = $&v(vcasn_held)"

* conductance of OUT over its current, from 10 mV either side of X
* Keep each current as a variable, since vectors die with the plot of each op.
alter Vhold dc = $x_level
op
let current = -i(vhold) / @iin_held[dc]
set at_x = "$&current"
alter Vhold dc = $x_below
op
let current = -i(vhold) / @iin_held[dc]
set below_x = "$&current"
alter Vhold dc = $x_above
op
let current = -i(vhold) / @iin_held[dc]
set above_x = "$&current"
let conductance = ($above_x - $below_x) / 0.02 / $at_x
let ratio_at_x = $at_x
echo "out_conductance_per_v = $&conductance"
echo "ratio_at_x = $&ratio_at_x"

* the same halfway between SENSE and X
* The conductance grows towards SENSE, so the midpoint gives the mean over the swing.
alter Vhold dc = $middle_below
op
let current = -i(vhold) / @iin_held[dc]
set below_middle = "$&current"
alter Vhold dc = $middle_above
op
let current = -i(vhold) / @iin_held[dc]
set above_middle = "$&current"
let conductance = ($above_middle - $below_middle) / 0.01 / ($above_middle + $below_middle)
echo "out_conductance_mid_per_v = $&conductance"
.endc
.end
