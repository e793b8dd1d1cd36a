* follower: level shift from xo down to xb, and compensation at xo

.subckt follower xo xb vbn vcasm vcasf vdd vss

xqf cf xo xb vss npn13G2 Nx=1 selft=0

* collector held about 0.55 V above xb by vcasf at tt
xnf vdd vcasf cf vss sg13_hv_nmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* 5 uA sink, half of the bias diode
xns sn vbn vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnsc xb vcasm sn vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* dominant pole of the ota1 loop
xcc xo vss cap_cmim w=29u l=29u

.ends follower
