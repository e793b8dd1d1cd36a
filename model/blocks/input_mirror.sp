input mirror tails against the iff, ib and icomp inputs

.param iffv=20u ibv=2.5u icompv=10u tailv=0.65

vdd vdd 0 {vdd}
xdut iff ib icomp tail1 tail2 tail3 vcasm 0 input_mirror

* gain dac at its centre code, 128, which belongs to the i_comp copy
xgain icomp tail2 0 0 0 0 0 0 0 vdd vcasm vdd 0 gain_dac
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
iibias 0 ibias 10u

* inputs read through 0 V sources
iiff 0 iffs {iffv}
viff iffs iff 0
iib 0 ibs {ibv}
vib ibs ib 0
iicomp 0 icomps {icompv}
vicomp icomps icomp 0

* tails held where the ota emitters sit, one V_BE below vref
vt1 tail1 0 {tailv}
vt2 tail2 0 {tailv}
vt3 tail3 0 {tailv}

.control
set wr_singlescale
set appendwrite
op
let level = v(vref) - 0.7
set levelv = "$&level"
alterparam tailv = $levelv
reset

* sweeps of iff, ib and icomp in turn
foreach input 1 2 3
  if $input = 1
    dc iiff 0 45u 1u
  end
  if $input = 2
    dc iib 0.5u 5u 0.25u
  end
  if $input = 3
    dc iicomp 0 25u 1u
  end
  let in_ff = i(viff)
  let in_b = i(vib)
  let in_comp = i(vicomp)
  let tail1 = -i(vt1)
  let tail2 = -i(vt2)
  let tail3 = -i(vt3)
  let port_ff = v(iff)
  let port_b = v(ib)
  let port_comp = v(icomp)
  wrdata input_mirror.txt in_ff in_b in_comp tail1 tail2 tail3 port_ff port_b port_comp
end
.endc
.end
