* trim_bias: the ptat unit gate for the offset dacs, the lift of ota1's and ota2's reference
* inputs, and the sink that takes their current off vref

.subckt trim_bias iptat vref vpt lift1 lift2 vdd vss

* iptat diode
xnd iptat iptat vss vss sg13_hv_nmos w=2u l=8u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* pmos diode of sixteen dac units, 1 uA at 27 C, fingers as the units' for tracking
xnc vpt iptat vss vss sg13_hv_nmos w=2u l=8u as=0.8p ad=0.8p ps=4.8u pd=4.8u
xpd vpt vpt vdd vdd sg13_hv_pmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u

* 64 units into each of ref1 and ref2, beside the t21 dac's 64 at its centre code.
* t32 sets ref3 alone, so its range is the lift of ref2 at the centre code: this lift
* doubles it to +-16 mV with the t21 step unchanged. The two lifts are equal, so their
* mismatch is one more offset for t21, 0.2 mV of delta V_T on 512 um2 of gate.
xl1 lift1 vpt vdd vdd sg13_hv_pmos w=64u l=8u ng=64 as=25.6p ad=25.6p ps=128.8u pd=128.8u
xl2 lift2 vpt vdd vdd sg13_hv_pmos w=64u l=8u ng=64 as=25.6p ad=25.6p ps=128.8u pd=128.8u

* the two dacs source 128 units each into vref through their trim resistors at every code,
* and the lifts 64 units each. This sink takes the same 24 uA back off, so vref and the tail
* headroom stay where they were.
xns vref iptat vss vss sg13_hv_nmos w=48u l=8u ng=6 as=19.2p ad=19.2p ps=96.8u pd=96.8u

.ends trim_bias
