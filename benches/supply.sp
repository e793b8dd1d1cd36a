lunmd supply current after power-up, I_FF = 20 uA, i_ac = i_comp = 10 uA

.include circuits/lunmd.spice
.param iffv=20u iacv=10u icompv=10u

* supply ramps up with every bench current already present
vdd vdd 0 pwl(0 0 2u {vdd})
xdut iac icomp iff ib ibias out vdd 0 lunmd
iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}
riac iac 0 50meg
ciac iac 0 0.5p
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
riff iff 0 50meg
ciff iff 0 0.5p
iib 0 ib 2.5u
rib ib 0 50meg
cib ib 0 0.5p
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p
vout out load 0
xrl load 0 0 rppd w=0.5u l=38.5u

.tran 10n 60u 0 20n
.meas tran idd_ua avg par('-i(vdd)*1e6') from=50u to=60u
.meas tran iout_end_ua avg par('i(vout)*1e6') from=50u to=60u
.end
