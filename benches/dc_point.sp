lunmd operating point at i_ac = 8 uA, i_comp = 10 uA, I_FF = 20 uA

.include circuits/lunmd.spice
.include benches/fixture.spice
.param iffv=20u iacv=8u icompv=10u

iiac 0 iac {iacv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}

.control
foreach point 1 2 3
  * emitter margin of ota1 at its largest device current, and s at zero output
  if $point = 2
    alterparam iffv = 40u
    alterparam iacv = 0
  end

  * xb furthest above vref, the follower's lowest V_CE
  if $point = 3
    alterparam iffv = 10u
    alterparam iacv = 8u
    alterparam icompv = 20u
  end
  reset
  op

  * a reversed output pair pushes s up against vdd and the mirror off, so no figure then
  if $point = 1
    let headroom = v(vdd) - v(xdut.s)
    let iout_ua = i(vout)*1e6
    print headroom
    if headroom > 0.3
      print iout_ua
    else
      echo "s within 0.3 V of vdd: output pair polarity reversed, no iout_ua"
    end
  end
  if $point = 2
    let emitter_margin_mv = (v(xdut.tail1) - 0.5)*1000
    let headroom_low = v(vdd) - v(xdut.s)
    print emitter_margin_mv headroom_low
  end

  * lowest and highest V_CE of the fifteen npn
  let vce = vector(9)
  let vce[0] = v(xdut.xfol.cf) - v(xdut.xb)
  let vce[1] = v(xdut.xota1.ca) - v(xdut.tail1)
  let vce[2] = v(xdut.xota1.cb) - v(xdut.tail1)
  let vce[3] = v(xdut.xota2.ca) - v(xdut.tail2)
  let vce[4] = v(xdut.xota2.cb) - v(xdut.tail2)
  let vce[5] = v(xdut.xota3.ca) - v(xdut.tail3)
  let vce[6] = v(xdut.xota3.cb) - v(xdut.tail3)
  let vce[7] = v(xdut.xclamp.ck) - v(xdut.xclamp.ek)
  let vce[8] = v(xdut.xclamp.cr) - v(xdut.xclamp.ek)
  let npn_vce_v = vecmin(vce)
  print npn_vce_v
  let npn_vce_v = vecmax(vce)
  print npn_vce_v
end
.endc
.end
