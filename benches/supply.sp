lunmd supply current after power-up, I_FF = 20 uA, i_ac = i_comp = 10 uA

.include circuits/lunmd.spice
.param iffv=20u iacv=10u icompv=10u

* supply ramps up with every bench current already present
vdd vdd 0 pwl(0 0 2u {vdd})
xdut iac icomp iff ib ibias iptat out vdd 0
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 lunmd
.include benches/trim_code.spice
iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice
.include benches/iac_source.spice

* uic starts every node at zero, as at a real power-up; the dc point at vdd = 0 is not found
* at ss once the mirrors are larger
.tran 10n 60u 0 20n uic
.meas tran idd_ua avg par('-i(vdd)*1e6') from=50u to=60u
.meas tran iout_end_ua avg par('i(vout)*1e6') from=50u to=60u
* the output's largest value during and after the supply ramp
.meas tran iout_peak_ua max par('i(vout)*1e6') from=0 to=40u
.end
