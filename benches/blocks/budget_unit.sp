budget mirror unit
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.include spice/aurim_buffer.spice
.include benches/lib/frontend.spice
.include benches/lib/open.spice
.param iin=100u
.csparam target={iin}

* supplies and PD
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vpd pd 0 0

* whole chain through the sense device, mirror output metered
Iref ref 0 {iin}
Xsense sensed ref domain sense_source
Vin sensed sense 0
Xopen sense out x load load load vout vout ibias ibias pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vmirror out x 0
Xadc vout adc_load

* node copies
* Copy the array's nodes through unity-gain sources into replica stacks, because the
* extracted array's own devices are renumbered and cannot be probed.
Egate gate 0 sense 0 1
Ecasn casn 0 xopen.vcasn 0 1
Esense sense_copy 0 sense 0 1
Ex x_copy 0 x 0 1
Ereference_middle reference_middle 0 xopen.xmirror.s_r_p0p0 0 1
Eoutput_middle output_middle 0 xopen.xmirror.s_o_p5p0 0 1
Ehalf_middle half_middle 0 xopen.xmirror.s_h_p1p0 0 1

* replica stacks
* Each terminal that a conductance is taken at has a source of its own, which meters the
* device's current or steps the terminal in the small-signal runs.
XBreference bd_reference bg_reference 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCreference cd_reference cg_reference cs_reference 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBoutput bd_output bg_output 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCoutput cd_output cg_output cs_output 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBhalf bd_half bg_half 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XChalf cd_half cg_half cs_half 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom gates and drains
Vbg_reference bg_reference gate 0
Vbd_reference bd_reference reference_middle 0
Vbg_output bg_output gate 0
Vbd_output bd_output output_middle 0
Vbg_half bg_half gate 0
Vbd_half bd_half half_middle 0

* cascode drains, gates and sources
Vcd_reference cd_reference sense_copy 0
Vcg_reference cg_reference casn 0
Vcs_reference cs_reference reference_middle 0
Vcd_output cd_output x_copy 0
Vcg_output cg_output casn 0
Vcs_output cs_output output_middle 0
Vcd_half cd_half sense_copy 0
Vcg_half cg_half casn 0
Vcs_half cs_half half_middle 0

.control
save all

* trim the reference so that iin flows in
op
repeat 2
  let newref = @iref[dc] * target / i(vin)
  alter Iref dc = $&newref
  op
end
let iin = i(vin)
let vcasn = v(xopen.vcasn)
let ratio = -i(vmirror) / iin
echo "iin_ua = $&iin"
echo "op_vcasn_v = $&vcasn"
echo "sense_v = $&v(sense)"
echo "x_v = $&v(x)"
echo "mirror_ratio = $&ratio"

* read each replica stack's currents
let unit = -i(vbd_reference)
let unit_ratio = unit * 21.5 / iin
let half_ratio = -i(vbd_half) / unit
let reference_cascode_current = -i(vcd_reference) / unit
echo "unit_current_ratio = $&unit_ratio"
echo "cascode_current_ratio = $&reference_cascode_current"
echo "bottom_vds_v = $&v(reference_middle)"

* refuse a dead or wrong operating point
* A replica whose current is off IIN/21.5 by more than 2 % does not copy the array's unit.
set reached = 0
if abs(iin / target - 1) < 0.005 & vcasn > 0.3 & abs(unit_ratio - 1) < 0.02 & abs(reference_cascode_current - 1) < 0.02
  set reached = 1
end
set half_ratio = "$&half_ratio"
set dc_plot = $curplot

* step the gates for gm
foreach stack reference output half
  alter vbg_{$stack} acmag = 1
  alter vcg_{$stack} acmag = 1
end
ac lin 1 1 1
set gate_plot = $curplot

* step the bottoms' drains for gds and the cascodes' sources for their whole conductance
foreach stack reference output half
  alter vbg_{$stack} acmag = 0
  alter vcg_{$stack} acmag = 0
  alter vbd_{$stack} acmag = 1
  alter vcs_{$stack} acmag = 1
end
ac lin 1 1 1

* gm/I, gds/I and the cascode's share of the middle node's conductance
* Each replica's terminals are held by sources, so a step moves its own current alone.
if $reached > 0.5
  foreach stack reference output half
    let current = -{$dc_plot}.vbd_{$stack}#branch
    let gm_id = -real({$gate_plot}.vbd_{$stack}#branch) / current
    let gds = -real(vbd_{$stack}#branch)
    let gds_id = gds / current
    let cascode = real(vcd_{$stack}#branch)
    let share = -real({$gate_plot}.vcd_{$stack}#branch) / (cascode + gds)
    let bottom_share = cascode / (cascode + gds)
    echo "gm_id_{$stack} = $&gm_id"
    echo "gds_id_{$stack} = $&gds_id"
    echo "cascode_share_{$stack} = $&share"
    echo "bottom_share_{$stack} = $&bottom_share"
  end
  echo "half_current_ratio = $half_ratio"
else
  echo "operating point not reached, so gm/I is reported as 0"
  echo "gm_id_reference = 0"
end
.endc
.end
