line input: pin voltage, xo current and supply current against i_ac, and the pin over temperature

.param xov=2

vdd vdd 0 {vdd}
xdut iac xo vcasm vcasp iptat vdd 0 line_input
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
xtrim iptat vref vpt lift1 lift2 vdd 0 trim_bias
iibias 0 ibias 10u
bptat 0 iptat i = 1u*(temper + 273.15)/300.15
iiac 0 iac 0
vxo xo 0 {xov}

* rpin ties the pin to 0 V, where it sources the standing current
rpin iac pin 1e15
vpin pin 0 0

.control
set wr_singlescale
set appendwrite

* xo where the follower holds it, one V_BE above vref
op
let level = v(vref) + 0.75
set levelv = "$&level"
alterparam xov = $levelv
reset

* at the corner temperature
alter rpin = 1
op
let standing = i(vpin)
set standingv = "$&standing"
alter rpin = 1e15
dc iiac 0 62u 0.5u
let standing_a = 0*v(iac) + $standingv
let ixo = i(vxo)
let port = v(iac)
let idd = -i(vdd)
wrdata line_input.txt standing_a ixo port idd

* pin level at -40, 27 and 125 C, for its temperature coefficient
foreach temperature -40 27 125
  option temp = $temperature
  alter rpin = 1
  op
  let standing = i(vpin)
  set standingv = "$&standing"
  alter rpin = 1e15
  dc iiac 0 62u 1u
  let temp_c = 0*v(iac) + $temperature
  let standing_a = 0*v(iac) + $standingv
  let port = v(iac)
  wrdata line_input_temp.txt temp_c standing_a port
end
.endc
.end
