lunmd distortion, i_ac = 0.4 I_FF plus a 0.35 I_FF peak 10 kHz sine, I_FF = 20 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u icompv=10u

iiac 0 iac dc 8u sin(8u 7u 10k)
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
set wr_singlescale
tran 0.1u 500u 0 0.1u
let iout = i(vout)
wrdata thd.txt iout
.endc
.end
