AURIM transfer
.include benches/lib/fixture.spice

* supply, PD and input level
Vdda vdda 0 {vdd}
Vpdin pdin 0 0
Iref ref 0 100u

.control
set wr_vecnames
set wr_singlescale
save i(vin) v(vout) v(copy) v(xtop.load) v(xtop.x) v(xtop.vcasn) v(xtop.vcasp) v(iin)
+ @m.xtop.xmirror.xbr_p0p0.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xmirror.xbr_p0p0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtop.xmirror.xcr_p0p0.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xmirror.xcr_p0p0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtop.xmirror.xbo_p5p0.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xmirror.xbo_p5p0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtop.xmirror.xco_p5p0.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xmirror.xco_p5p0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtop.xfold.xmd1.msky130_fd_pr__pfet_01v8[vds] @m.xtop.xfold.xmd1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xfold.xmo1.msky130_fd_pr__pfet_01v8[vds] @m.xtop.xfold.xmo1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xfold.xco.msky130_fd_pr__pfet_01v8[vds] @m.xtop.xfold.xco.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vds] @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
dc Iref 2u 224u 2u

* name the probes for the post script
let iin = i(vin)
let vout = v(vout)
let load = v(xtop.load)
let x = v(xtop.x)
let vcasn = v(xtop.vcasn)
let vcasp = v(xtop.vcasp)
let copy = v(copy)
let ref_bottom_margin = @m.xtop.xmirror.xbr_p0p0.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xmirror.xbr_p0p0.msky130_fd_pr__nfet_01v8[vdsat]
let ref_cascode_margin = @m.xtop.xmirror.xcr_p0p0.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xmirror.xcr_p0p0.msky130_fd_pr__nfet_01v8[vdsat]
let out_bottom_margin = @m.xtop.xmirror.xbo_p5p0.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xmirror.xbo_p5p0.msky130_fd_pr__nfet_01v8[vdsat]
let out_cascode_margin = @m.xtop.xmirror.xco_p5p0.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xmirror.xco_p5p0.msky130_fd_pr__nfet_01v8[vdsat]
let fold_diode_margin = abs(@m.xtop.xfold.xmd1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtop.xfold.xmd1.msky130_fd_pr__pfet_01v8[vdsat])
let fold_output_margin = abs(@m.xtop.xfold.xmo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtop.xfold.xmo1.msky130_fd_pr__pfet_01v8[vdsat])
let fold_cascode_margin = abs(@m.xtop.xfold.xco.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtop.xfold.xco.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = abs(@m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])
wrdata transfer.dat iin vout load x vcasn vcasp copy ref_bottom_margin ref_cascode_margin out_bottom_margin out_cascode_margin
+ fold_diode_margin fold_output_margin fold_cascode_margin tail_margin
.endc
.end
