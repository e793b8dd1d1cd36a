input mirror copies into the three tails, tails held at 0.65 V

.include circuits/bias.spice
.param iffv=10u

vdd vdd 0 {vdd}
xdut iff ib icomp tail1 tail2 tail3 vcasm 0 input_mirror
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias

iibias 0 ibias 10u
iiff 0 iff {iffv}
iib 0 ib 2.5u
vicomp icompm icomp 0
iicomp 0 icompm 0

vtail1 tail1 0 0.65
vtail2 tail2 0 0.65
vtail3 tail3 0 0.65

.control
let worst = 0
foreach ff 10u 20u 40u
  alterparam iffv = $ff
  reset
  dc iicomp 0 20u 10u
  let comp = i(vicomp)
  let part = i(vtail2)[0] - i(vtail2)
  let ff_error = abs(-i(vtail1)[0]/$ff - 1)
  let b2_error = abs(-i(vtail2)[0]/2.5u - 1)
  let b3_error = abs(-i(vtail3)[0]/2.5u - 1)
  let comp_error = vecmax(abs(part[1,2]/(1.125*comp[1,2]) - 1))
  print ff_error b2_error b3_error comp_error
  let worst = max(worst, max(max(ff_error, b2_error), max(b3_error, comp_error)))
end
let copy_error_pct = 100*worst
print copy_error_pct
.endc
.end
