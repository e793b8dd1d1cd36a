lunmd ota1 loop gain by voltage and current injection between the follower and the xb loads

.param iff=20u icompv=10u share=0

* the top level, with every xb load on its own node xbi
* the loop opens ahead of all three pairs, because ota2 and ota3 also reach ota1 through
* their vref-side base currents and the vref string, a path that an injection at ota1
* alone leaves closed
xbias ibias vref vcasn vcasp vcasm vcasf vbn vbp vdd 0 bias
xin iff ib icomp tail1 tail2 tail3 0 input_mirror
xota1 vref xbi iac tail1 vcasn vcasp vdd 0 ota
xfol iac xb vbn vbp vcasm vcasf vdd 0 follower
xota2 vref xbi s tail2 vcasn vcasp vdd 0 ota
xota3 xbi vref s tail3 vcasn vcasp vdd 0 ota
xout s out vcasp vbn vcasm vdd 0 output_mirror
xwxo iac 0 cparasitic c=30f
xwxb xbi 0 cparasitic c=40f
xwvref vref 0 cparasitic c=40f
xws s 0 cparasitic c=30f
xwt1 tail1 0 cparasitic c=15f
xwt2 tail2 0 cparasitic c=15f
xwt3 tail3 0 cparasitic c=15f
xwout out 0 cparasitic c=20f

* injection where the follower's low impedance drives a base
* in the current run vinj has no ac drive and reads the part of iinj that the follower takes
vinj xbi xb dc 0 ac 1
iinj 0 xbi dc 0 ac 0

vdd vdd 0 {vdd}
iiac 0 iac {share*iff}
iicomp 0 icomp {icompv}
iiff 0 iff {iff}
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice

.control
* worst phase margin over i_ac = 0, 0.4 and 0.8 I_FF
set wr_singlescale
foreach share 0 0.4 0.8
  alterparam share = $share
  reset

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 2g
  let tv = -v(xb)/v(xbi)
  wrdata loop_v_{$share}.txt tv

  * current injection, unit current into xbi
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 2g
  let follower = -i(vinj)
  let loads = 1 + follower
  let ti = -follower/loads
  wrdata loop_i_{$share}.txt ti
end
.endc
.end
