gain dac steps over every code beside the input mirror's i_comp diode

.include circuits/bias.spice
.include circuits/input_mirror.spice

* the cascoded i_comp diode takes every operating point to gmin stepping, so the plain
* newton attempt is skipped
.option noopiter

vdd vdd 0 {vdd}
xdut icomp gtail g0 g1 g2 g3 g4 g5 g6 g7 vcasm vdd 0 gain_dac

* bench currents, each through 50 MOhm and 0.5 pF
iicomp 0 icomp 10u
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* iff and ib left undriven, so tail2 carries the i_comp copy alone, held near its own level
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
xin iff ib icomp tail tail2 tail vcasm 0 input_mirror
vtail tail 0 0.65
vcopy tail tail2 0
vgain gtail tail 0

vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0

.control
op
setplot const
let high = op1.vdd
destroy all
let level = vector(256)
let code = 0
while code < 256
  foreach bit 0 1 2 3 4 5 6 7
    let value = high*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vg$bit dc = $&value
  end
  op
  let level[code] = i(vcopy) - i(vgain)
  destroy all
  let code = code + 1
end
let nominal = (level[255] - level[0])/255
let steps = (level[1,255] - level[0,254])/abs(nominal)
let smallest = minimum(steps)
let largest = maximum(steps)
let step_pct = 100*nominal/level[128]
echo "gain_step = $&smallest"
echo "gain_step = $&largest"
print step_pct
.endc
.end
