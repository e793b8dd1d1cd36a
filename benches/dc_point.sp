lunmd operating point at i_ac = 8 uA, i_comp = 10 uA, I_FF = 20 uA

.include circuits/lunmd.spice
.param iffv=20u iacv=8u icompv=10u

vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias out vdd 0 lunmd

* bench currents, 50 MOhm and 0.5 pF source impedance
iiac vdd iac {iacv}
riac iac 0 50meg
ciac iac 0 0.5p
iicomp vdd icomp {icompv}
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
iiff vdd iff {iffv}
riff iff 0 50meg
ciff iff 0 0.5p
iib vdd ib 2.5u
rib ib 0 50meg
cib ib 0 0.5p
iibias vdd ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* output load, read through a 0 V source
vout out load 0
xrl load 0 0 rppd w=0.5u l=38.5u

.control
op
let iout_ua = i(vout)*1e6
print iout_ua
print v(iac) v(xdut.xb) v(xdut.vref) v(xdut.s) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3)
print v(xdut.vcasn) v(xdut.vcasp) v(xdut.vcasm) v(xdut.vcasf) v(xdut.vbn) v(iff) v(icomp) v(ib)
print v(xdut.xota1.ca) v(xdut.xota1.cb) v(xdut.xota1.da) v(xdut.xfol.cf) v(xdut.xfol.sn)
print v(xdut.xin.nfo) v(xdut.xin.nb2) v(xdut.xota1.pa) v(xdut.xota1.pb) v(xdut.xota2.da) v(xdut.xota2.pa) v(xdut.xota3.da) v(xdut.xota3.pa) v(xdut.xin.nfi) v(xdut.xin.nbi) v(xdut.xin.nci) v(xdut.xin.gf)
.endc
.end
