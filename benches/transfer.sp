AURIM transfer
.include benches/lib/fixture.spice

* supply, PD and input level
Vdda vdda 0 {vdd}
Vpdin pdin 0 0
Iref ref 0 100u

* Solve each point by gmin and source stepping, without the direct start.
* The sign-off's HSPICE compatibility solves every point of the sweep from scratch, where a
* direct start fails and dynamic gmin stepping takes about twice as long.
.option noopiter gminsteps=5

.control
set wr_vecnames
set wr_singlescale
save i(vin) v(vout) v(copy) v(xtop.load) v(xtop.x) v(xtop.vcasn) v(xtop.vcasp) v(iin) v(vdda)
+ v(xtop.xmirror.s_r_p0p0) v(xtop.xmirror.s_o_p5p0) v(xtop.xfold.pa) v(xtop.xfold.pb)
+ @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vds] @m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
dc Iref 2u 224u 2u

* read the mirror's VDS and the fold's VSD from labelled nets, since extraction renumbers their devices
* Take the sense node before iin names the input current.
let ref_bottom_vds = v(xtop.xmirror.s_r_p0p0)
let ref_cascode_vds = v(iin) - v(xtop.xmirror.s_r_p0p0)
let out_bottom_vds = v(xtop.xmirror.s_o_p5p0)
let out_cascode_vds = v(xtop.x) - v(xtop.xmirror.s_o_p5p0)

* name the probes for the post script
let iin = i(vin)
let vout = v(vout)
let load = v(xtop.load)
let x = v(xtop.x)
let vcasn = v(xtop.vcasn)
let vcasp = v(xtop.vcasp)
let copy = v(copy)
let fold_diode_vsd = v(vdda) - v(xtop.xfold.pa)
let fold_output_vsd = v(vdda) - v(xtop.xfold.pb)
let fold_cascode_vsd = v(xtop.xfold.pb) - v(xtop.load)
let tail_margin = abs(@m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtop.xbuffer.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])
wrdata transfer.dat iin vout load x vcasn vcasp copy ref_bottom_vds ref_cascode_vds out_bottom_vds out_cascode_vds
+ fold_diode_vsd fold_output_vsd fold_cascode_vsd tail_margin
.endc
.end
