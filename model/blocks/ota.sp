ota output and base currents against input, tail current and output voltage

.param tailv=10u voutv=2

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
xdut inp inn out tail vcasn vcasp vddo 0 ota
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
iibias 0 ibias 10u
itail tail 0 {tailv}

* inp on vref and inn swept about it, as ota1 and ota2 see vref and xb
vinp inp vref 0
vinn inn vref 0
vout out 0 {voutv}

.control
set wr_singlescale
set appendwrite
op
let vr = v(vref)
set vrv = "$&vr"
let supply = v(vdd)
set vddv = "$&supply"

* out near xo (vref + V_BE) and near s (vdd - V_SG)
foreach shift 0.55 0.85 -0.6 -0.9
  if $shift > 0
    let level = $vrv + $shift
  else
    let level = $vddv + $shift
  end
  set levelv = "$&level"
  foreach tail 2.5u 5u 10u 15u 20u 25u 30u 40u 45u
    alterparam tailv = $tail
    alterparam voutv = $levelv
    reset
    dc vinn -0.15 0.15 0.005
    let tail_a = 0*i(vout) + $tail
    let shift_v = 0*i(vout) + $shift
    let vout_v = 0*i(vout) + $levelv
    let iout = i(vout)
    let ibase_inp = -i(vinp)
    let ibase_inn = -i(vinn)
    let idd = -i(vddo)
    wrdata ota.txt shift_v tail_a vout_v iout ibase_inp ibase_inn idd
  end
end
.endc
.end
