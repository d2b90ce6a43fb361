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
XBreference reference_middle gate 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCreference sense_copy casn reference_middle 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBoutput output_middle gate 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCoutput x_copy casn output_middle 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBhalf half_middle gate 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XChalf sense_copy casn half_middle 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* read each replica stack
let unit = @m.xbreference.msky130_fd_pr__nfet_01v8[id]
let unit_ratio = unit * 21.5 / iin
let gm_id_reference = @m.xbreference.msky130_fd_pr__nfet_01v8[gm] / unit
let gds_id_reference = @m.xbreference.msky130_fd_pr__nfet_01v8[gds] / unit
let cascode_reference = @m.xcreference.msky130_fd_pr__nfet_01v8[gm] + @m.xcreference.msky130_fd_pr__nfet_01v8[gmbs] + @m.xcreference.msky130_fd_pr__nfet_01v8[gds]
let share_reference = @m.xcreference.msky130_fd_pr__nfet_01v8[gm] / (cascode_reference + @m.xbreference.msky130_fd_pr__nfet_01v8[gds])
let bottom_share_reference = cascode_reference / (cascode_reference + @m.xbreference.msky130_fd_pr__nfet_01v8[gds])
let output = @m.xboutput.msky130_fd_pr__nfet_01v8[id]
let gm_id_output = @m.xboutput.msky130_fd_pr__nfet_01v8[gm] / output
let gds_id_output = @m.xboutput.msky130_fd_pr__nfet_01v8[gds] / output
let cascode_output = @m.xcoutput.msky130_fd_pr__nfet_01v8[gm] + @m.xcoutput.msky130_fd_pr__nfet_01v8[gmbs] + @m.xcoutput.msky130_fd_pr__nfet_01v8[gds]
let share_output = @m.xcoutput.msky130_fd_pr__nfet_01v8[gm] / (cascode_output + @m.xboutput.msky130_fd_pr__nfet_01v8[gds])
let bottom_share_output = cascode_output / (cascode_output + @m.xboutput.msky130_fd_pr__nfet_01v8[gds])
let half = @m.xbhalf.msky130_fd_pr__nfet_01v8[id]
let half_ratio = half / unit
let gm_id_half = @m.xbhalf.msky130_fd_pr__nfet_01v8[gm] / half
let gds_id_half = @m.xbhalf.msky130_fd_pr__nfet_01v8[gds] / half
let cascode_half = @m.xchalf.msky130_fd_pr__nfet_01v8[gm] + @m.xchalf.msky130_fd_pr__nfet_01v8[gmbs] + @m.xchalf.msky130_fd_pr__nfet_01v8[gds]
let share_half = @m.xchalf.msky130_fd_pr__nfet_01v8[gm] / (cascode_half + @m.xbhalf.msky130_fd_pr__nfet_01v8[gds])
let bottom_share_half = cascode_half / (cascode_half + @m.xbhalf.msky130_fd_pr__nfet_01v8[gds])
let reference_cascode_current = @m.xcreference.msky130_fd_pr__nfet_01v8[id] / unit
echo "unit_current_ratio = $&unit_ratio"
echo "cascode_current_ratio = $&reference_cascode_current"
echo "bottom_vds_v = $&v(reference_middle)"

* refuse a dead or wrong operating point
* A replica whose current is off IIN/21.5 by more than 2 % does not copy the array's unit.
if abs(iin / target - 1) < 0.005 & vcasn > 0.3 & abs(unit_ratio - 1) < 0.02 & abs(reference_cascode_current - 1) < 0.02
  echo "gm_id_reference = $&gm_id_reference"
  echo "gds_id_reference = $&gds_id_reference"
  echo "cascode_share_reference = $&share_reference"
  echo "bottom_share_reference = $&bottom_share_reference"
  echo "gm_id_output = $&gm_id_output"
  echo "gds_id_output = $&gds_id_output"
  echo "cascode_share_output = $&share_output"
  echo "bottom_share_output = $&bottom_share_output"
  echo "gm_id_half = $&gm_id_half"
  echo "gds_id_half = $&gds_id_half"
  echo "cascode_share_half = $&share_half"
  echo "bottom_share_half = $&bottom_share_half"
  echo "half_current_ratio = $&half_ratio"
else
  echo "operating point not reached, so gm/I is reported as 0"
  echo "gm_id_reference = 0"
end
.endc
.end
