trim resistors, each resistance at the reference input level

vdd vdd 0 {vdd}
xdut vref ref1 ref2 ref3 dump32 0 trim_resistors

* vref held where ota1's reference sits at tt, each far end 10 mV above it
vref vref 0 1.33
v1 ref1 vref 10m
v2 ref2 vref 10m
v3 ref3 vref 10m
vd dump32 vref 10m

.control
op
let r1_ohm = -10m/i(v1)
let r2_ohm = -10m/i(v2)
let r3_ohm = -10m/i(v3)
let rd_ohm = -10m/i(vd)
let ratio21 = r2_ohm/r1_ohm
print r1_ohm r2_ohm r3_ohm rd_ohm ratio21
.endc
.end
