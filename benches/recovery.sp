lunmd recovery after power-up and after an i_ac overload, I_FF = 10 uA, i_comp = 10 uA

.include circuits/lunmd.spice

* dc values give the normal state, the pwl waveforms the power-up and the overload
* i_ac arrives before the supply settles, I_FF and the bias ramp in from 5 to 7 us, and iptat
* (source_impedance.spice) is on from t = 0
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
xdut iac icomp iff ib ibias iptat out vdd 0
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 lunmd
.include benches/trim_code.spice
iiac 0 iac dc 5u pwl(0 0 1u 5u 60u 5u 60.2u 15u 160u 15u 160.2u 5u)
iicomp 0 icomp dc 10u pwl(0 0 5u 0 7u 10u)
iiff 0 iff dc 10u pwl(0 0 5u 0 7u 10u)
iib 0 ib dc 2.5u pwl(0 0 5u 0 7u 2.5u)
iibias 0 ibias dc 10u pwl(0 0 5u 0 7u 10u)
.include benches/source_impedance.spice
.include benches/iac_source.spice

.control
* reference from the normal state
op
let reference = i(vout)
let ideal = 5e-6
setscale reference
wrdata recovery_ref.txt ideal

* uic, so the run starts from every node at zero and not from the dc operating point
* steps of at most 20 ns: with 50 ns the bias ramp at 6 us, where the line input's cascode
* gate comes up and the pin falls from about 1.3 V, stopped on a timestep too small at tt
set wr_singlescale
tran 20n 220u 0 20n uic
let iout = i(vout)
wrdata recovery.txt iout
.endc
.end
