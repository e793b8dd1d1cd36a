lunmd trim dac steps over every code, offset and gain dac cells alone

.param hold=1.33 tailv=0.65

* the cascoded i_comp diode takes every operating point to gmin stepping, so the plain
* newton attempt is skipped, which saves a third of the run
.option noopiter

vdd vdd 0 {vdd}
iicomp 0 icomp 10u
iibias 0 ibias 10u
.include benches/source_impedance.spice

* offset dac from the trim bias, a and b held at the tt level of ref1 and ref2
* the t32 resistors are left open at ref3 and dump32, so no current of theirs reaches vtop
xtrim iptat hold vpt hold hold vdd 0 trim_bias
xoffset a b vpt d0 d1 d2 d3 d4 d5 d6 vdd 0 offset_dac
xres top b a ref3 dump32 0 trim_resistors
vhold hold 0 {hold}
vtop top hold 0
va a hold 0
vb b hold 0

* gain dac beside the input mirror's i_comp diode, with its tail held near the tail2 level
* iff and ib are left undriven, so tail2 carries the i_comp copy alone
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
xin iff ib icomp tail tail2 tail vcasm 0 input_mirror
xgain icomp gtail g0 g1 g2 g3 g4 g5 g6 g7 vcasm vdd 0 gain_dac
vtail tail 0 {tailv}
vcopy tail tail2 0
vgain gtail tail 0

* code bits, offset at 64 and gain at 128 to start
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 {vdd}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 {vdd}

.control
set wr_singlescale
op
setplot const
let high = op1.vdd

* trim resistance, both resistors in parallel with 10 mV from vref to a and b
alter vtop dc = 10m
op
setplot const
let rt_ohm = -20m/op2.vtop#branch
print rt_ohm
alter vtop dc = 0
destroy all

* the two dacs share only the supply, so both step in one loop, the offset dac over
* codes 0 to 127 twice
let offset_code = vector(128)
let offset_a = vector(128)
let offset_b = vector(128)
let gain_code = vector(256)
let gain_dac = vector(256)
let gain_mirror = vector(256)
let code = 0
while code < 256
  foreach bit 0 1 2 3 4 5 6 7
    let level = high*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vg$bit dc = $&level
    if $bit < 7
      alter vd$bit dc = $&level
    end
  end
  op
  if code < 128
    let offset_a[code] = i(va)
    let offset_b[code] = i(vb)
  end
  let gain_dac[code] = i(vgain)
  let gain_mirror[code] = i(vcopy)
  destroy all
  let code = code + 1
end

* the trim resistance is repeated on every offset row
setplot const
setscale offset_code
wrdata trim_offset.txt offset_a offset_b rt_ohm
setscale gain_code
wrdata trim_gain.txt gain_dac gain_mirror
.endc
.end
