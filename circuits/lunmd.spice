* lunmd: the multiplier-divider, three ota cells around the follower

* the i_ac port is the ota1 output node xo
.subckt lunmd xo icomp iff ib ibias out vdd vss

xbias ibias vref vcasn vcasp vcasm vcasf vclamp vbn vbp vdd vss bias
xin iff ib icomp tail1 tail2 tail3 vcasm vss input_mirror

* ota1 and the follower form the grounded resistor that absorbs i_ac
xota1 vref xb xo tail1 vcasn vcasp vdd vss ota
xfol xo xb vbn vbp vcasm vcasf vdd vss follower
xclamp xo xb vclamp vcasn vcasf vbn vbp vdd vss clamp

* ota2 sinks (I_B + i_comp) x, ota3 sources I_B x
xota2 vref xb s tail2 vcasn vcasp vdd vss ota
xota3 xb vref s tail3 vcasn vcasp vdd vss ota
xout s out vcasp vbn vcasm vdd vss output_mirror

* estimated wire loads
xwxo xo vss cparasitic c=30f
xwxb xb vss cparasitic c=40f
xwvref vref vss cparasitic c=40f
xws s vss cparasitic c=30f
xwt1 tail1 vss cparasitic c=15f
xwt2 tail2 vss cparasitic c=15f
xwt3 tail3 vss cparasitic c=15f
xwout out vss cparasitic c=20f

.ends lunmd
