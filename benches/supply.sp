lunmd supply current after power-up, I_FF = 20 uA, i_ac = i_comp = 10 uA

.include circuits/lunmd.spice
.param iffv=20u iacv=10u icompv=10u

* supply ramps up with every bench current already present
vdd vdd 0 pwl(0 0 2u {vdd})
xdut iac icomp iff ib ibias out vdd 0 lunmd
iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice

.tran 10n 60u 0 20n
.meas tran idd_ua avg par('-i(vdd)*1e6') from=50u to=60u
.meas tran iout_end_ua avg par('i(vout)*1e6') from=50u to=60u
.end
