lunmd operating point at i_ac = 8 uA, i_comp = 10 uA, I_FF = 20 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u iacv=8u icompv=10u

iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
op
let headroom = v(vdd) - v(xdut.s)
let iout_ua = i(vout)*1e6
print headroom
* a reversed output pair pushes s up against vdd and the mirror off, so no figure then
if headroom > 0.3
  print iout_ua
else
  echo "s within 0.3 V of vdd: output pair polarity reversed, no iout_ua"
end

* emitter margin of ota1 at its largest device current
* reset, because newton from the first point does not find the second
alterparam iffv = 40u
alterparam iacv = 0
reset
op
let emitter_margin_mv = (v(xdut.tail1) - 0.5)*1000
print emitter_margin_mv
.endc
.end
