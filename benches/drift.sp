lunmd output and iac pin voltage from -40 to 125 C at i_ac = i_comp = 10 uA, I_FF = 20 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u iacv=10u icompv=10u

iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
set wr_singlescale
dc temp -40 125 5
let iout = i(vout)
let viac = v(iac)
wrdata drift.txt iout viac
.endc
.end
