output mirror: output current and s level against the current drawn from s

.param inv=5u outv=0.1

vdd vdd 0 {vdd}
xdut s out vcasp vbn vcasm vdd 0 output_mirror
xbias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd 0 bias
iibias 0 ibias 10u
iin s 0 {inv}
vout out 0 {outv}

.control
set wr_singlescale
set appendwrite
foreach level 0 0.16 0.32
  alterparam outv = $level
  reset
  dc iin 0 22u 0.5u
  let vout_v = 0*v(s) + $level
  let iout = i(vout)
  let vs = v(s)
  let idd = -i(vdd)
  wrdata output_mirror.txt vout_v iout vs idd
end
.endc
.end
