mirror block ratio
.include spice/aurim_mirror.spice

* bench supply and cascode bias
Vcasn vcasn 0 1.0
Vx out 0 0.5
Vtrack track 0 1.0
Vclamp clamp 0 0
Iin 0 sense 100u
Xmirror sense out track vcasn clamp 0 aurim_mirror

.control
foreach level 5u 20u 100u 200u
  alter Iin dc = $level
  op
  let ratio = -i(Vx) / $level
  echo "ratio = $&ratio"
  echo "sense_v = $&v(sense)"
  let track = -i(Vtrack) / $level
  echo "track_ratio = $&track"
end
.endc
.end
