lunmd static transfer over the i_ac, i_comp and I_FF grid

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u iacv=8u icompv=10u

iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

* at ss, -40 c and i_comp = 0 a sweep point may take more than the default 50 newton
* steps, and a mismatch sample's first point was not found even by source stepping; 1 tohm
* from every node to ground moves the output by at most 71 pA at ss and solves both
.option itl2=200 rshunt=1e12

.control
* i_ac in steps of 0.02 I_FF, so the worst point lies within 1 % of the range
set wr_singlescale
set appendwrite
foreach ff 40u 20u 10u 5u
  let stop = 0.8*$ff
  let step = 0.02*$ff
  foreach ic 20u 15u 10u 5u 0
    alterparam iffv = $ff
    alterparam icompv = $ic
    reset
    dc iiac 0 $&stop $&step
    let iffv = 0*i(vout) + $ff
    let icv = 0*i(vout) + $ic
    let iout = i(vout)
    wrdata dc_grid.txt iffv icv iout
  end
end
.endc
.end
