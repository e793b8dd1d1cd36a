clamp threshold, xb above vclamp where the clamp takes 20 uA out of xo

.include circuits/clamp.spice
.include circuits/bias.spice

vdd vdd 0 {vdd}
xdut xo xb vclamp vcasn vbn vbp vdd 0 clamp
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

* bias current through 50 MOhm and 0.5 pF
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* xo held 0.75 V above vref, its level at tt, and xb swept about vclamp
eref hold 0 vref 0 1
vxo hold xo -0.75
vxb xb vclamp 0

.control
dc vxb -0.1 0.2 0.5m
meas dc xb_at_20ua find v-sweep when i(vxo)=20u
let threshold_mv = xb_at_20ua*1000
print threshold_mv
.endc
.end
