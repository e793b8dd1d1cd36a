lunmd npn V_CE while the bias currents come up after the supply, I_FF = i_comp = 10 uA, i_ac = 5 uA

.include circuits/lunmd.spice

* two sequences, both from every node at zero with the supply up in 2 us
* ramp: i_ac in with the supply, then I_FF, i_comp, I_B, ibias and iptat ramped in over 2 us
* from 5 us
* enable: every bench current, i_ac too, stepped on in 0.1 us, 3 us after the supply is up
.param biason=5u biasrise=2u iacon=0.1u iacrise=0.9u

vdd vdd 0 pwl(0 0 2u {vdd})
xdut iac icomp iff ib ibias iptat out vdd 0
+ t21_0 t21_1 t21_2 t21_3 t21_4 t21_5 t21_6
+ t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 t32_6
+ gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6 gain_7 lunmd
.include benches/trim_code.spice
iiac 0 iac pwl(0 0 {iacon} 0 {iacon + iacrise} 5u)
iicomp 0 icomp pwl(0 0 {biason} 0 {biason + biasrise} 10u)
iiff 0 iff pwl(0 0 {biason} 0 {biason + biasrise} 10u)
iib 0 ib pwl(0 0 {biason} 0 {biason + biasrise} 2.5u)
iibias 0 ibias pwl(0 0 {biason} 0 {biason + biasrise} 10u)
.include benches/source_impedance.spice
.include benches/iac_source.spice

* the fixture's ptat source is on from the start, so bhold takes its current back until the
* bias ramp and lets it in with the other bias currents
bhold iptat 0 i = 1u*(temper + 273.15)/300.15*(1 - min(max((time - {biason})/{biasrise}, 0), 1))

.control
save v(xdut.xb) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3)
save v(xdut.xfol.cf) v(xdut.xclamp.ck) v(xdut.xclamp.cr) v(xdut.xclamp.ek)
save v(xdut.xota1.ca) v(xdut.xota1.cb) v(xdut.xota2.ca) v(xdut.xota2.cb)
save v(xdut.xota3.ca) v(xdut.xota3.cb)
save i(vout)
set wr_singlescale

* sequence 1 is the ramp, 2 the enable
foreach sequence 1 2
  if $sequence = 2
    alterparam iacon = 5u
    alterparam iacrise = 0.1u
    alterparam biasrise = 0.1u
    reset
  end

  * uic, so the run starts from every node at zero and not from the dc operating point
  tran 10n 30u 0 10n uic
  if $sequence = 1
    * output of the ramp, for the datasheet's power-up table
    let iout = i(vout)
    wrdata powerup_ramp.txt iout
  end

  * highest V_CE of each collector net, the nine nets of dc_point
  let vce_follower = vecmax(v(xdut.xfol.cf) - v(xdut.xb))
  let vce_ota1a = vecmax(v(xdut.xota1.ca) - v(xdut.tail1))
  let vce_ota1b = vecmax(v(xdut.xota1.cb) - v(xdut.tail1))
  let vce_ota2a = vecmax(v(xdut.xota2.ca) - v(xdut.tail2))
  let vce_ota2b = vecmax(v(xdut.xota2.cb) - v(xdut.tail2))
  let vce_ota3a = vecmax(v(xdut.xota3.ca) - v(xdut.tail3))
  let vce_ota3b = vecmax(v(xdut.xota3.cb) - v(xdut.tail3))
  let vce_clampk = vecmax(v(xdut.xclamp.ck) - v(xdut.xclamp.ek))
  let vce_clampr = vecmax(v(xdut.xclamp.cr) - v(xdut.xclamp.ek))
  print vce_follower vce_ota1a vce_ota1b vce_ota2a vce_ota2b vce_ota3a vce_ota3b vce_clampk vce_clampr

  let peak = vector(9)
  let peak[0] = vce_follower
  let peak[1] = vce_ota1a
  let peak[2] = vce_ota1b
  let peak[3] = vce_ota2a
  let peak[4] = vce_ota2b
  let peak[5] = vce_ota3a
  let peak[6] = vce_ota3b
  let peak[7] = vce_clampk
  let peak[8] = vce_clampr
  let highest = vecmax(peak)
  if $sequence = 1
    let ramp_vce_v = highest
    print ramp_vce_v
    set ramp = "$&highest"
  else
    let enable_vce_v = highest
    print enable_vce_v
    set enable = "$&highest"
  end
end

* highest of both sequences, the row's figure
let both = vector(2)
let both[0] = $ramp
let both[1] = $enable
let npn_vce_peak_v = vecmax(both)
print npn_vce_peak_v
.endc
.end
