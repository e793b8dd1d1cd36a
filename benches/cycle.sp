lunmd model over a rectified 50 Hz line at i_comp = 10 uA

.include benches/fixture.spice
.param icompv=10u

* line through the bridge and the sense resistor, sized for 0.75 I_FF at the line peak
bline line 0 v = abs(sqrt(2)*{line}*sin(2*pi*50*time))
rsense line sense {sqrt(2)*line/(0.75*iffv)}
vsense sense iac 0

iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
set wr_singlescale
tran 5u 40m 0 5u
let iac_a = i(vsense)
let iout = i(vout)
wrdata cycle.txt iac_a iout
.endc
.end
