follower level shift from xo down to xb at the sink's 5 uA

.include circuits/follower.spice
.include circuits/bias.spice

vdd vdd 0 {vdd}
xdut xo xb vbn vbp vcasm vdd 0 follower
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

* bias current through 50 MOhm and 0.5 pF
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* xo held 0.75 V above vref, where ota1 holds it at tt, so xb sits near vref
eref hold 0 vref 0 1
vxo xo hold 0.75

.control
op
let level_shift_mv = (v(xo) - v(xb))*1000
let xb_above_vref_mv = (v(xb) - v(vref))*1000
print level_shift_mv xb_above_vref_mv
.endc
.end
