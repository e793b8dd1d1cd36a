bias: vref, vclamp, the ibias port and the supply current against ibias

.param ibiasv=10u

vdd vdd 0 {vdd}
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
iibias 0 ibias {ibiasv}

.control
set wr_singlescale
dc iibias 5u 15u 0.25u
let vref_v = v(vref)
let vclamp_v = v(vclamp)
let port = v(ibias)
let idd = -i(vdd)
wrdata bias.txt vref_v vclamp_v port idd
.endc
.end
