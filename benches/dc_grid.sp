lunmd static transfer over the i_ac, i_comp and I_FF grid

.include circuits/lunmd.spice
.param iffv=20u iacv=8u icompv=10u

vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias out vdd 0 lunmd

* bench currents, 50 MOhm and 0.5 pF source impedance
iiac vdd iac {iacv}
riac iac 0 50meg
ciac iac 0 0.5p
iicomp vdd icomp {icompv}
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
iiff vdd iff {iffv}
riff iff 0 50meg
ciff iff 0 0.5p
iib vdd ib 2.5u
rib ib 0 50meg
cib ib 0 0.5p
iibias vdd ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* output load, read through a 0 V source
vout out load 0
xrl load 0 0 rppd w=0.5u l=38.5u

.control
* i_ac steps of 0.02 I_FF, because a dc sweep that misses one step voids the run
set wr_singlescale
set appendwrite
foreach ff 40u 20u 10u 5u
  alter iiff dc = $ff
  let stop = 0.8*$ff
  let step = 0.02*$ff
  foreach ic 20u 15u 10u 5u 0
    alter iicomp dc = $ic
    dc iiac 0 $&stop $&step
    let iffv = 0*i(vout) + $ff
    let icv = 0*i(vout) + $ic
    let iout = i(vout)
    wrdata dc_grid.txt iffv icv iout
  end
end
.endc
.end
