lunmd output during and after a 1.5 I_FF overload of i_ac, I_FF = 40 uA, i_comp = 10 uA

.include circuits/lunmd.spice

* i_ac steps from 0.5 to 1.5 I_FF for 100 us and back
vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias iptat out vdd 0
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 lunmd
.include benches/trim_code.spice
iiac 0 iac dc 20u pwl(0 20u 20u 20u 20.2u 60u 120u 60u 120.2u 20u)
iicomp 0 icomp 10u
iiff 0 iff 40u
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice
.include benches/iac_source.spice

* a replica of the line input, driven by the same step and held at the overload's own xo,
* measures what the cell pushes into xo: the cell's own devices are renumbered once drawn
xline iacr xor rcasm rcasp rpt vdd 0 line_input
iiacr 0 iacr dc 20u pwl(0 20u 20u 20u 20.2u 60u 120u 60u 120.2u 20u)
riacr iacr 0 50meg
ciacr iacr 0 0.5p
exo xor 0 xdut.xo 0 1
ecasm rcasm 0 xdut.vcasm 0 1
ecasp rcasp 0 xdut.vcasp 0 1
ept rpt 0 iptat 0 1

.control
* reference from the normal state at 0.5 I_FF
op
let reference = i(vout)
let ideal = 5e-6
setscale reference
wrdata recovery_ref.txt ideal

set wr_singlescale
save i(vout) v(xdut.xb) v(xdut.vref) v(xdut.xo)
save i(exo)
* with the extracted ota a 50 ns step limit stopped at the overload edge at tt (timestep too small)
tran 20n 180u 0 20n
* output over the last 20 us of the overload, and how far the clamp lets xb rise
meas tran clip_a avg i(vout) from=100u to=120u
let clip_ua = clip_a*1e6
print clip_ua
let xb_over_vref_mv = 1000*(v(xdut.xb) - v(xdut.vref))
meas tran xb_peak_mv max xb_over_vref_mv from=20u to=120u

* what the replica pushes into xo at the overload's xo level, in % of i_ac
meas tran line_out_a avg i(exo) from=100u to=120u
let line_push_pct = 100*line_out_a/60u
print line_push_pct
meas tran xo_peak_v max v(xdut.xo) from=20u to=120u
print xo_peak_v
let iout = i(vout)
wrdata recovery.txt iout
.endc
.end
