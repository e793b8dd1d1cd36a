* trim_bias: the ptat unit gate for the offset dacs, and the sink that takes their current off vref

.subckt trim_bias iptat vref vpt vdd vss

* iptat diode
xnd iptat iptat vss vss sg13_hv_nmos w=2u l=8u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* pmos diode of sixteen dac units, 1 uA at 27 C, fingers as the units' for tracking
xnc vpt iptat vss vss sg13_hv_nmos w=2u l=8u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpd vpt vpt vdd vdd sg13_hv_pmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u

* the two dacs source 128 units each into vref through their trim resistors at every code.
* This sink takes the same 16 uA back off, so vref and the tail headroom stay where they were.
xns vref iptat vss vss sg13_hv_nmos w=32u l=8u ng=4 as=12.8p ad=12.8p ps=64.8u pd=64.8u

.ends trim_bias
