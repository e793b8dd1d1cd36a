output mirror copy of the current drawn from in, out held at 1.5 V

.include circuits/bias.spice

vdd vdd 0 {vdd}
xdut in out vcasp vbn vcasm vdd 0 output_mirror
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

iibias 0 ibias 10u
vin in inm 0
iin inm 0 1u
vout out 0 1.5

.control
dc iin 1u 20u 1u
let error = 100*(i(vout)/i(vin) - 1)
let copy_error_pct = vecmax(abs(error))
print error
print copy_error_pct
.endc
.end
