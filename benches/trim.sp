AURIM offset trim
.include spice/aurim.spice
.include benches/lib/trim_fixture.spice
.param device_figures=0
Vdevice device 0 {device_figures}

.control
set wr_vecnames
set wr_singlescale

* read the logic level from the supply
op
let level = v(vdda)
set high = "$&level"

* first stage at code 0, from its devices
* A drawn buffer's devices are renumbered, so the trim's bench runs this part alone, on the
* schematic buffer, and the sweep on the run's cells.
if @vdevice[dc] > 0.5
  let side_gm = @m.xtop.xbuffer.xminp1.msky130_fd_pr__pfet_01v8[gm] + @m.xtop.xbuffer.xminp2.msky130_fd_pr__pfet_01v8[gm]
  let side_id = @m.xtop.xbuffer.xminp1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbuffer.xminp2.msky130_fd_pr__pfet_01v8[id]
  let tail_id = @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbuffer.xmtail2.msky130_fd_pr__pfet_01v8[id]
  echo "side_gm = $&side_gm"
  echo "side_id = $&side_id"
  echo "tail_id = $&tail_id"
  echo "sink_id = $&@m.xtop.xbuffer.xmtrim_sink.msky130_fd_pr__nfet_01v8[id]"
  quit
end
destroy
setplot const

* step through the codes from -64 to 63
let code = vector(128) - 64
let offset_mv = vector(128)
let vcasn = vector(128)
let index = 0
while index < 128
  let word = code[index]
  if word < 0
    let word = word + 128
  end
  let bit = 0
  while bit < 7
    let level = $high * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vot$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let value = 1000 * (v(vout) - v(load))
  set offset = "$&value"
  let value = v(xtop.vcasn)
  set bias = "$&value"
  destroy
  setplot const
  let offset_mv[index] = $offset
  let vcasn[index] = $bias
  let index = index + 1
end

setscale code
wrdata trim.dat offset_mv vcasn
.endc
.end
