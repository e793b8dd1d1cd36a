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
* both points come from one sweep of i_comp down from 20 uA, because a lone operating
* point with the mismatch models, or a sweep up from an unbiased i_comp mirror, often fails
dc iicomp 20u 10u -0.5u
let sweep = i(vout)
let high = sweep[0]
let low = sweep[20]
setscale low
wrdata offset.txt high

* literal output at i_ac = i_comp = 0
alterparam iacv = 0
reset
dc iicomp 0 0 1
let iout_zero_ua = i(vout)*1e6
print iout_zero_ua
.endc
.end
