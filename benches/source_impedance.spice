* source impedance of the bench currents and the output load

* every input sees 50 MOhm and 0.5 pF; iac's are in iac_source.spice, which the cycle bench
* leaves out because its sense resistor is the source
ricomp icomp 0 50meg
cicomp icomp 0 0.5p
riff iff 0 50meg
ciff iff 0 0.5p
rib ib 0 50meg
cib ib 0 0.5p
ribias ibias 0 50meg
cibias ibias 0 0.5p

* ptat trim current, 1 uA at 27 C
bptat 0 iptat i = 1u*(temper + 273.15)/300.15
riptat iptat 0 50meg
ciptat iptat 0 0.5p

* output load, read through a 0 V source
vout out load 0
xrl load 0 0 rppd w=0.5u l=38.5u
