lunmd small-signal bandwidth from i_ac, I_FF = 10 uA, i_comp = 20 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=10u icompv=20u iacv=1u

iiac 0 iac dc {iacv} ac 1
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
* the grounded resistor's conductance falls as (1 - x^2), so the lowest bandwidth is
* taken over three points of the i_ac range
set wr_singlescale
foreach point 1 2 3
  if $point = 2
    alterparam iacv = 4u
  end
  if $point = 3
    alterparam iacv = 8u
  end
  reset
  ac dec 20 10k 1g
  let gain = i(vout)
  wrdata ac_{$point}.txt gain
end
.endc
.end
