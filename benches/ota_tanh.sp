ota output current against the ideal tanh law at a 20 uA tail

.include circuits/ota.spice
.include circuits/bias.spice
.param vd=0

vdd vdd 0 {vdd}
xdut inp inn out tail vcasn vcasp vdd 0 ota
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

* bench currents, each through 50 MOhm and 0.5 pF
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p
itail tail 0 20u
rtail tail 0 50meg
ctail tail 0 0.5p

* inputs split about vref, whose string also feeds the bases in the core
vinp inp vref {vd/2}
vinn vref inn {vd/2}

* output held 0.75 V above vref, where the follower holds ota1's output at tt
eref hold 0 vref 0 1
vout out hold 0.75

* thermal voltage at the simulated temperature
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.control
let worst = 0
foreach input -0.04 -0.015 0.015 0.04
  alterparam vd = $input
  reset
  op
  let ideal = 20e-6*tanh($input/(2*v(vt)))
  let error = abs(i(vout) - ideal)/abs(ideal)
  if error > worst
    let worst = error
  end
  let iout_ua = i(vout)*1e6
  let point_error_pct = error*100
  print iout_ua point_error_pct
end
let tanh_error_pct = worst*100
print tanh_error_pct
.endc
.end
