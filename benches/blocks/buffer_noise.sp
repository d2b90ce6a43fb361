buffer noise
.include spice/aurim_buffer.spice
.include spice/aurim_load.spice

* corner bias current
.param ibias_ref = {vdd < 1.7 ? 5u : (vdd > 1.9 ? 19u : 10u)}

* supplies
Vsupply vdda 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vin inp 0 dc 0.2 ac 1

* bias sinks
Iref ref_supply ref_gate {ibias_ref}
XMref ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower driven from an ideal source, and a twin behind the load resistor
Xbuffer inp out out ibias 0 vdda 0 cmp 0 0 0 0 0 0 0 vdda 0 aurim_buffer
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xsource inp_loaded inp aurim_load
Xbuffer_loaded inp_loaded out_loaded out_loaded ibias_loaded 0 vdda 0 cmp_loaded 0 0 0 0 0 0 0 vdda 0 aurim_buffer
XCload_loaded out_loaded 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XMsink_loaded ibias_loaded ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let out_error = (v(out)/v(inp) - 1)*100
set out_error = "$&out_error"
echo "out_error_pct = $out_error"

* buffer alone, input-referred, 1 kHz to 1 MHz
noise v(out) vin dec 20 1k 1meg
setplot noise2
let input_noise_uvrms = inoise_total*1e6
let output_noise_uvrms = onoise_total*1e6
if abs($out_error) > 2
  let input_noise_uvrms = 0
  let output_noise_uvrms = 0
end
echo "input_noise_uvrms = $&input_noise_uvrms"
echo "output_noise_uvrms = $&output_noise_uvrms"

* with the load's own thermal noise
noise v(out_loaded) vin dec 20 1k 1meg
setplot noise4
let loaded_noise_uvrms = onoise_total*1e6
echo "loaded_output_noise_uvrms = $&loaded_noise_uvrms"
.endc
.end
