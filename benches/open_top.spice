* the top level of circuits/lunmd.spice, opened at xb and around the input mirror
* the follower drives xb and every xb load sits on xbi; the mirror's inputs are iffm, ibm
* and icompm, and the ota tails are tail1o to tail3o, so a bench closes each cut with a
* source that drives or reads it

xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
xin iffm ibm icompm tail1 tail2 tail3 vcasm 0 input_mirror
xgain icompm tail2 gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 vcasm vdd 0 gain_dac
xline iac xo vcasm vcasp iptat vdd 0 line_input
xota1 ref1 xbi xo tail1o vcasn vcasp vdd 0 ota
xfol xo xb vbn vbp vcasm vdd 0 follower
xclamp xo xbi vclamp vcasn vbn vbp vdd 0 clamp
xota2 ref2 xbi s tail2o vcasn vcasp vdd 0 ota
xota3 xbi ref3 s tail3o vcasn vcasp vdd 0 ota
xout s out vcasp vbn vcasm vdd 0 output_mirror
xtrim iptat vref vpt ref1 ref2 vdd 0 trim_bias
xt21 ref2 ref1 vpt t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6 vdd 0 offset_dac
xt32 ref3 dump32 vpt t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6 vdd 0 offset_dac
xrt vref ref1 ref2 ref3 dump32 0 trim_resistors
.include benches/trim_code.spice

xwxo xo 0 cparasitic c=30f
xwxb xbi 0 cparasitic c=40f
xwvref vref 0 cparasitic c=40f
xws s 0 cparasitic c=30f
xwt1 tail1 0 cparasitic c=15f
xwt2 tail2 0 cparasitic c=20f
xwt3 tail3 0 cparasitic c=15f
xwout out 0 cparasitic c=20f
xwr1 ref1 0 cparasitic c=15f
xwr2 ref2 0 cparasitic c=15f
xwr3 ref3 0 cparasitic c=15f
xwvpt vpt 0 cparasitic c=20f
