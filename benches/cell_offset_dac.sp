offset dac steps over every code, vpt from the trim bias schematic

.include circuits/trim_bias.spice

vdd vdd 0 {vdd}
xdut a b vpt d0 d1 d2 d3 d4 d5 d6 vdd 0 offset_dac
xtrim iptat hold vpt hold hold vdd 0 trim_bias

* iptat through 50 MOhm and 0.5 pF
iiptat 0 iptat 1u
riptat iptat 0 50meg
ciptat iptat 0 0.5p

* a and b held at the tt level of ref1 and ref2
vhold hold 0 1.33
va a hold 0
vb b hold 0

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

.control
op
setplot const
let high = op1.vdd
destroy all
let level = vector(128)
let code = 0
while code < 128
  foreach bit 0 1 2 3 4 5 6
    let value = high*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vd$bit dc = $&value
  end
  op
  let level[code] = i(va) - i(vb)
  destroy all
  let code = code + 1
end
let nominal = (level[127] - level[0])/127
let steps = (level[1,127] - level[0,126])/nominal
let smallest = minimum(steps)
let largest = maximum(steps)
let step_na = nominal*1e9
echo "offset_step = $&smallest"
echo "offset_step = $&largest"
print step_na
.endc
.end
