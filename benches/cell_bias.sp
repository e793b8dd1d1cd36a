bias cell reference voltage at 10 uA into ibias

vdd vdd 0 {vdd}
xdut ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

* bias current through 50 MOhm and 0.5 pF
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

.control
op
let vref_v = v(vref)
let vclamp_mv = (v(vclamp) - v(vref))*1000
print vref_v vclamp_mv
.endc
.end
