AURIM model reference chain
.include spice/aurim.spice
.include benches/lib/open.spice
.param iin=100u

* supply and input
Vdda vdda 0 {vdd}
Iin 0 sensed {iin}
Vin sensed sense 0

* whole front end, mirror output and load current metered
Xopen sense out x fold load load vout vout ibias ibias 0 vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open
Vmirror out x 0
Vload fold load 0

.control
op
let iin = i(vin)
let load_ohm = v(load) / i(vload)
let mirror = 100 * (-i(vmirror) / iin * 2.15 - 1)
let fold = 100 * (i(vload) / -i(vmirror) - 1)
let buffer = 100 * (v(vout) / v(load) - 1)
let chain = 100 * (v(vout) / (iin * load_ohm / 2.15) - 1)
let offset = 1000 * (v(vout) - v(load))
echo "iin_a = $&iin"
echo "sense_v = $&v(sense)"
echo "vcasn_v = $&v(xopen.vcasn)"
echo "x_v = $&v(x)"
echo "ibias_v = $&v(ibias)"
echo "vcasp_v = $&v(xopen.vcasp)"
echo "load_v = $&v(load)"
echo "vout_v = $&v(vout)"
echo "load_ohm = $&load_ohm"
echo "mirror_error_pct = $&mirror"
echo "fold_error_pct = $&fold"
echo "buffer_error_pct = $&buffer"
echo "buffer_offset_mv = $&offset"
echo "chain_error_pct = $&chain"
.endc
.end
