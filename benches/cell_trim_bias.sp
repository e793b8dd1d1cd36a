trim bias lift currents against iptat

vdd vdd 0 {vdd}
xdut iptat vref vpt lift1 lift2 vdd 0 trim_bias

* iptat through 50 MOhm and 0.5 pF
iiptat 0 iptat 1u
riptat iptat 0 50meg
ciptat iptat 0 0.5p

* vref and both lifts held at the tt level of ref1 and ref2
vhold hold 0 1.33
vref vref hold 0
vl1 lift1 hold 0
vl2 lift2 hold 0

.control
op
let iptat = 1u - v(iptat)/50meg
let gain1 = i(vl1)/iptat
let gain2 = i(vl2)/iptat
let sink_ua = -i(vref)*1e6
echo "lift_gain = $&gain1"
echo "lift_gain = $&gain2"
print sink_ua
.endc
.end
