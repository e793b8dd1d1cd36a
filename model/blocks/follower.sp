follower and clamp: xo current, xb level and xo capacitance against the xo voltage

.param xov=2 xbv=1.3

vdd vdd 0 {vdd}
xfol xo xb vbn vbp vcasm vdd 0 follower
xclamp xo xb vclamp vcasn vbn vbp vdd 0 clamp
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
iibias 0 ibias 10u
vxo xo 0 dc {xov} ac 1

* rforce ties xb to vforce, to turn the follower off
rforce xb force 1e15
vforce force 0 {xbv}

.control
set wr_singlescale
op
let vr = v(vref)
set vrv = "$&vr"

* xo from below the working range to well into the clamp
let start = $vrv + 0.4
let stop = $vrv + 1.5
set startv = "$&start"
set stopv = "$&stop"
dc vxo $startv $stopv 0.005
let vref_v = 0*v(xb) + $vrv
let ixo = -i(vxo)
let vxb = v(xb)
let idd = -i(vdd)
wrdata follower.txt vref_v ixo vxb idd

* xo capacitance at the working point
let level = $vrv + 0.75
set levelv = "$&level"
alterparam xov = $levelv
reset
ac lin 1 10k 10k
let cxo = -imag(i(vxo))/(2*pi*10e3)
print cxo > follower_ac.txt

* follower off with xb and xo on vref: xo leakage and the follower sink
alterparam xbv = $vrv
alterparam xov = $vrv
reset
alter rforce = 1
op
let ileak = -i(vxo)
let isink = -i(vforce)
print ileak isink > follower_off.txt
.endc
.end
