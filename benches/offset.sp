lunmd output offset by the intercept at i_ac = 0.4 I_FF

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u iacv=8u icompv=10u

iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
* the output cannot go below zero, so the offset is read as the intercept of two
* points well above it and referred back to i_ac = 0
op
alterparam icompv = 20u
reset
op
let low = op1.vout#branch
let high = i(vout)
setscale low
wrdata offset.txt high

* literal output at i_ac = i_comp = 0
alterparam iacv = 0
alterparam icompv = 0
reset
op
let iout_zero_ua = i(vout)*1e6
print iout_zero_ua
.endc
.end
