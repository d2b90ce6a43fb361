AURIM offset trim
.include benches/lib/trim_fixture.spice

.control
set wr_vecnames
set wr_singlescale
let code = vector(128) - 64
let offset_mv = vector(128)
let vcasn = vector(128)
let side_gm = vector(128)
let side_id = vector(128)
let tail_id = vector(128)
let sink_id = vector(128)

* read the logic level from the supply
op
let level = v(vdda)
set high = "$&level"
destroy
setplot const

* step through the codes from -64 to 63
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
  let value = 1000 * (v(vout) - v(xtop.load))
  set offset = "$&value"
  let value = v(xtop.vcasn)
  set bias = "$&value"

  * read the first stage's operating point
  let value = @m.xtop.xbuffer.xminp1.msky130_fd_pr__pfet_01v8[gm] + @m.xtop.xbuffer.xminp2.msky130_fd_pr__pfet_01v8[gm]
  set gm = "$&value"
  let value = @m.xtop.xbuffer.xminp1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbuffer.xminp2.msky130_fd_pr__pfet_01v8[id]
  set side = "$&value"
  let value = @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbuffer.xmtail2.msky130_fd_pr__pfet_01v8[id]
  set tail = "$&value"
  let value = @m.xtop.xbuffer.xmtrim_sink.msky130_fd_pr__nfet_01v8[id]
  set sink = "$&value"
  destroy
  setplot const
  let offset_mv[index] = $offset
  let vcasn[index] = $bias
  let side_gm[index] = $gm
  let side_id[index] = $side
  let tail_id[index] = $tail
  let sink_id[index] = $sink
  let index = index + 1
end

setscale code
wrdata trim.dat offset_mv vcasn
wrdata trim_point.dat side_gm side_id tail_id sink_id
.endc
.end
