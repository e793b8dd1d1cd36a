* lunmd: the multiplier-divider, three ota cells around the follower

* the i_ac port is the low-voltage pin of the line input, which pushes i_ac into xo
.subckt lunmd iac icomp iff ib ibias iptat out vdd vss
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7

xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd vss bias
xin iff ib icomp tail1 tail2 tail3 vcasm vss input_mirror
xgain icomp tail2 gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 vcasm vdd vss gain_dac

* i_ac from the low-voltage pin into ota1's output xo
xline iac xo vcasm vcasp iptat vdd vss line_input

* ota1 and the follower form the grounded resistor that absorbs i_ac
xota1 ref1 xb xo tail1 vcasn vcasp vdd vss ota
xfol xo xb vbn vbp vcasm vdd vss follower
xclamp xo xb vclamp vcasn vbn vbp vdd vss clamp

* ota2 sinks (I_B + i_comp) x, ota3 sources I_B x
xota2 ref2 xb s tail2 vcasn vcasp vdd vss ota
xota3 xb ref3 s tail3 vcasn vcasp vdd vss ota
xout s out vcasp vbn vcasm vdd vss output_mirror

* offset trims, t21 on ota2's reference input against ota1's and t32 on ota3's
* t32 sets ref3 alone against ref2, so its range is ref2's lift at the centre code, 64
* units of the dac and 64 of trim_bias through 2 kOhm; its resistors are twice as long for
* the same lift from 64 units, 0.25 mV a step and +-16 mV, and ota3's small tail keeps the
* base current drop in them below a step
xtrim iptat vref vpt ref1 ref2 vdd vss trim_bias
xt21 ref2 ref1 vpt t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6 vdd vss offset_dac
xt32 ref3 dump32 vpt t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6 vdd vss offset_dac
xrt vref ref1 ref2 ref3 dump32 vss trim_resistors

* estimated wire loads
xwxo xo vss cparasitic c=30f
xwxb xb vss cparasitic c=40f
xwvref vref vss cparasitic c=40f
xws s vss cparasitic c=30f
xwt1 tail1 vss cparasitic c=15f
xwt2 tail2 vss cparasitic c=20f
xwt3 tail3 vss cparasitic c=15f
xwout out vss cparasitic c=20f
xwr1 ref1 vss cparasitic c=15f
xwr2 ref2 vss cparasitic c=15f
xwr3 ref3 vss cparasitic c=15f
xwvpt vpt vss cparasitic c=20f

.ends lunmd
