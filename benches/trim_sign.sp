AURIM offset trim at its sign
.include spice/aurim.spice
.include benches/lib/frontend.spice

* supplies, PD and 100 uA in
Vdda vdda 0 {vdd}
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Vpdin pdin 0 0
Xpd pdin pd vdig pd_driver
Iref ref 0 100u
Xsense sensed ref domain sense_source
Vin sensed iin 0

* code pins, each from its own bench source
Vot0 ot0 0 0
Vot1 ot1 0 0
Vot2 ot2 0 0
Vot3 ot3 0 0
Vot4 ot4 0 0
Vot5 ot5 0 0
Vot6 ot6 0 0

* macro with CAL low
Xtop iin vout pd vdda 0 0 cmp rdy ot0 ot1 ot2 ot3 ot4 ot5 ot6 aurim
Xadc vout adc_load

* A step is 0.1 to 0.25 mV on 0.2 V, so the default tolerance would blur it.
* Skip the direct start, which fails at every operating point of the macro and costs a sixth of the run.
.option reltol=1e-6 vntol=1e-10 abstol=1e-16 noopiter

.control
* read the logic level from the supply
op
let level = v(vdda)
set high = "$&level"
destroy
setplot const

* codes -1, 0 and 1, across the switch of the trim from fold_right to fold_left
let offsets = vector(3)
let vcasn = vector(3)
let index = 0
foreach word 127 0 1
  foreach bit 0 1 2 3 4 5 6
    let level = $high * (floor($word / 2^$bit) - 2 * floor($word / 2^($bit + 1)))
    alter vot$bit dc = $&level
  end
  op
  let value = 1000 * (v(vout) - v(xtop.load))
  set offset = "$&value"
  let value = v(xtop.vcasn)
  set bias = "$&value"
  destroy
  setplot const
  let offsets[index] = $offset
  let vcasn[index] = $bias
  let index = index + 1
end

* judge the two steps, unless the bias never started
let into_zero = offsets[1] - offsets[0]
let out_of_zero = offsets[2] - offsets[1]
echo "sign_step_into_zero_mv = $&into_zero"
echo "sign_step_out_of_zero_mv = $&out_of_zero"
let smaller = into_zero
if out_of_zero lt into_zero
  let smaller = out_of_zero
end
if vecmin(vcasn) gt 0.3
  echo "sign_step_min_mv = $&smaller"
else
  echo "VCASN is below 0.3 V, so the bias never started and the step is reported as failing"
  echo "sign_step_min_mv = 0"
end
.endc
.end
