* output_mirror: 1:1 wide-swing pmos cascode mirror from s to out

.subckt output_mirror in out vcasp vbn vcasm vdd vss

* w/l 40 as the ota load, so one vcasp serves both
* four times the area of a 40 by 1 um pair, half its delta V_T; the gate capacitance sits
* at s in the signal path, and nine times the area would bring its pole near the bandwidth
xpti pi in vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=32p ad=32p ps=160.8u pd=160.8u
xpto po in vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=32p ad=32p ps=160.8u pd=160.8u
xpci in vcasp pi vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u
xpco out vcasp po vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u

* 1 uA standing current, drawn from s and taken back off ahead of the output cascode
* without it s floats up towards vdd at a low output and the ota2 and ota3 output
* cascodes lose their headroom
* both sinks are cascoded on vcasm, so their bottom devices see the same V_DS although s
* and po sit at different voltages
xnsi nsi vbn vss vss sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
xnsic in vcasm nsi vss sg13_hv_nmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u
xnso nso vbn vss vss sg13_hv_nmos w=4u l=4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
xnsoc po vcasm nso vss sg13_hv_nmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u

.ends output_mirror
