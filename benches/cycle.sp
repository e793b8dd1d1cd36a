lunmd model over a rectified 50 Hz line at i_comp = 10 uA

* the block without the bench current source at iac: the sense resistor is iac's source
.include benches/bench_dut.spice
.param icompv=10u
.param rsensev={sqrt(2)*line/(0.75*iffv)}

* rectified line through the sense resistor, sized for 0.75 I_FF at the line peak. The bridge
* conducts only forward, so i_AC is the resistor's current while the line is above the iac
* pin and zero below it, never negative.
bline line 0 v = abs(sqrt(2)*{line}*sin(2*pi*50*time))
bsense 0 sense i = max(v(line) - v(sense), 0)/{rsensev}
vsense sense iac 0

iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
set wr_singlescale
* a 2 us step leaves a few samples in the shortest dead zone, about 7 us at 265 V
tran 2u 40m 0 2u
let iac_a = i(vsense)
let iout = i(vout)
wrdata cycle.txt iac_a iout
.endc
.end
