AURIM offset trim at its sign
.include spice/aurim.spice
.include benches/lib/trim_fixture.spice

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
  let value = 1000 * (v(vout) - v(load))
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
