* the block with its supply, trim codes and bias currents, and the source impedance of every
* input but iac, for the benches and the cycle bench

vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias iptat out vdd 0
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 lunmd
.include benches/trim_code.spice

* bench currents come from ground, so i(vdd) is the block's own supply current
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice
