* bench fixture of every lunmd testbench

vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias out vdd 0 lunmd

* bench currents come from ground, so i(vdd) is the block's own supply current
* every input sees 50 MOhm and 0.5 pF of source impedance
riac iac 0 50meg
ciac iac 0 0.5p
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
riff iff 0 50meg
ciff iff 0 0.5p
iib 0 ib 2.5u
rib ib 0 50meg
cib ib 0 0.5p
iibias 0 ibias 10u
ribias ibias 0 50meg
cibias ibias 0 0.5p

* output load, read through a 0 V source
vout out load 0
xrl load 0 0 rppd w=0.5u l=38.5u
