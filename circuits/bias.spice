* bias: vref and the cascode gates, from the 10 uA bench current ibias

.subckt bias ibias vref vcasn vcasp vcasm vclamp vbn vbp vdd vss

* ibias diode
xn0 ibias ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u

* pmos reference
xn1 vbp ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u
xp0 vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u

* vref, about V_BE(10 uA) + 0.5 V, vcasn 0.1 V and one cascode V_GS above it
* the nmos diode at the foot sits 30 to 120 mV above V_BE(10 uA) over the corners, which
* only adds emitter margin
* 50 uA in a 10 kOhm string, because vref carries six base currents and sets every
* collector cascode; a 10 uA, 50 kOhm string let newton swing both far off
xp1 vcasn vbp vdd vdd sg13_hv_pmos w=45u l=2u as=18p ad=18p ps=90.8u pd=90.8u
xnn vcasn vcasn nc vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=100.8u pd=100.8u
xr2 nc vref vss rppd w=2.5u l=18u
* r1 and rc are drawn as two equal halves side by side, joined on metal1, and the extra
* contact heads add 0.25 % to r1 and 0.17 % to rc at tt
xr1a vref r1mid vss rppd w=2.5u l=53u
xr1b r1mid nq vss rppd w=2.5u l=53u
xnr nq nq vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=100.8u pd=100.8u

* vclamp, 5 uA through rc into vref, which the string absorbs
* 0.41 to 0.48 V above vref over the corners
xp2 vclamp vbp vdd vdd sg13_hv_pmos w=5u l=2u as=2p ad=2p ps=10.8u pd=10.8u
xrca vclamp rcmid vss rppd w=0.5u l=80u
xrcb rcmid vref vss rppd w=0.5u l=80u

* vcasm, low-voltage cascode gate of the nmos mirrors
* w/l 1, so the input mirrors' bottom devices keep V_DS,sat + 77 mV or more at 40 uA
xp3 vcasm vbp vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnm vcasm vcasm vss vss sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* vbn, a copy of the ibias diode for the nmos sinks
xp4 vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnb vbn vbn vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u

* vcasp, low-voltage cascode gate of the pmos mirrors
* w/l 2.5, so the ota load pairs keep V_SD,sat + 97 mV or more at 20 uA a side
xn2 vcasp ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u
xpp vcasp vcasp vdd vdd sg13_hv_pmos w=2.5u l=1u as=1p ad=1p ps=5.8u pd=5.8u

.ends bias
