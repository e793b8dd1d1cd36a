lunmd iac pin voltage from no input to 1.5 I_FF, at I_FF = 10 and 40 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=10u icompv=10u

iiac 0 iac 0
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
let pin_max_v = 0
foreach ff 10u 40u
  alterparam iffv = $ff
  reset
  let stop = 1.5*$ff
  let step = 0.05*$ff
  dc iiac 0 $&stop $&step
  let pin_peak_v = vecmax(v(iac))
  let pin_zero_v = v(iac)[0]
  print pin_zero_v pin_peak_v
  if pin_peak_v > pin_max_v
    let pin_max_v = pin_peak_v
  end
end
print pin_max_v
.endc
.end
