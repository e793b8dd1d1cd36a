line input pin voltage from no input to 60 uA, xo held at 2 V

.include circuits/bias.spice
.include circuits/trim_bias.spice

vdd vdd 0 {vdd}
xdut iac xo vcasm vcasp iptat vdd 0 line_input
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
xtrim iptat vref vpt lift1 lift2 vdd 0 trim_bias

iibias 0 ibias 10u
bptat 0 iptat i = 1u*(temper + 273.15)/300.15
iiac 0 iac 0
vxo xo 0 2

.control
dc iiac 0 60u 3u
let pin_max_v = vecmax(v(iac))
let pin_zero_v = v(iac)[0]
print pin_zero_v pin_max_v
.endc
.end
