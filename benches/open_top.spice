* the top level of circuits/lunmd.spice, opened at xb and around the input mirror
* the follower drives xb and every xb load sits on xbi; the mirror's inputs are iffm, ibm
* and icompm, and the ota tails are tail1o to tail3o, so a bench closes each cut with a
* source that drives or reads it

xbias ibias vref vcasn vcasp vcasm vcasf vclamp vbn vbp vdd 0 bias
xin iffm ibm icompm tail1 tail2 tail3 vcasm 0 input_mirror
xota1 vref xbi iac tail1o vcasn vcasp vdd 0 ota
xfol iac xb vbn vbp vcasm vcasf vdd 0 follower
xclamp iac xbi vclamp vcasn vcasf vbn vbp vdd 0 clamp
xota2 vref xbi s tail2o vcasn vcasp vdd 0 ota
xota3 xbi vref s tail3o vcasn vcasp vdd 0 ota
xout s out vcasp vbn vcasm vdd 0 output_mirror

xwxo iac 0 cparasitic c=30f
xwxb xbi 0 cparasitic c=40f
xwvref vref 0 cparasitic c=40f
xws s 0 cparasitic c=30f
xwt1 tail1 0 cparasitic c=15f
xwt2 tail2 0 cparasitic c=15f
xwt3 tail3 0 cparasitic c=15f
xwout out 0 cparasitic c=20f
