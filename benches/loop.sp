lunmd ota1 loop gain by voltage and current injection between the follower and the xb loads

.param iff=20u icompv=10u share=0

* the loop opens ahead of all three pairs, because ota2 and ota3 also reach ota1 through
* their vref-side base currents and the vref string, a path that an injection at ota1
* alone leaves closed
.include benches/open_top.spice
viff iff iffm 0
vib ib ibm 0
vicomp icomp icompm 0
vtail1 tail1o tail1 0
vtail2 tail2o tail2 0
vtail3 tail3o tail3 0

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
.include benches/iac_source.spice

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
