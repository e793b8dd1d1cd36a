* bias: vref and the cascode gates, from the 10 uA bench current ibias

.subckt bias ibias vref vcasn vcasp vcasm vcasf vbn vdd vss

* ibias diode
xn0 ibias ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u

* pmos reference
xn1 pref ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u
xp0 pref pref vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u

* vref, about V_BE(10 uA) + 0.5 V, vcasn 0.1 V and one cascode V_GS above it
* the nmos diode at the foot stands for V_BE to within 40 mV from -40 to 125 C, because a
* diode-connected npn here stalls the operating point at the slow and fast corners
xp1 vcasn pref vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnn vcasn vcasn nc vss sg13_hv_nmos w=10u l=0.5u as=4p ad=4p ps=20.8u pd=20.8u
xr2 nc vref vss rppd w=0.5u l=18u
xr1 vref nq vss rppd w=0.5u l=106u
xnr nq nq vss vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* vcasf, follower collector about 0.55 V above xb at tt
xp2 vcasf pref vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnfd vcasf vcasf nf vss sg13_hv_nmos w=8u l=0.5u as=3.2p ad=3.2p ps=17.6u pd=17.6u
xr3 nf nqf vss rppd w=0.5u l=210u
xnq nqf nqf vss vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* vcasm, low-voltage cascode gate of the nmos mirrors
xp3 vcasm pref vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnm vcasm vcasm vss vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* vbn, a copy of the ibias diode for the follower sink
xp4 vbn pref vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnb vbn vbn vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u

* vcasp, low-voltage cascode gate of the pmos mirrors
xn2 vcasp ibias vss vss sg13_hv_nmos w=20u l=2u as=8p ad=8p ps=40.8u pd=40.8u
xpp vcasp vcasp vdd vdd sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u

.ends bias
