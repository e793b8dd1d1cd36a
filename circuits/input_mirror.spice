* input_mirror: self-biased low-voltage nmos cascode mirrors into the three tails

.subckt input_mirror iff ib icomp tail1 tail2 tail3 vss

* each input current drops about 0.2 V on its resistor, which sets the cascode gate above the
* mirror gate, so every input keeps a conducting path whatever the other bias nodes do

* i_ff to tail1, w/l 40 for 0.15 V V_DS,sat at 40 uA
xrf iff gf vss rppd w=0.5u l=6u
xnfi nfi gf vss vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xnfic gf iff nfi vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xnfo nfo gf vss vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xnfoc tail1 iff nfo vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u

* i_b to tail2 and tail3
* long devices, because a tail2 to tail3 mismatch leaves I_B uncancelled
xrb ib gb vss rppd w=0.5u l=77u
xnbi nbi gb vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnbic gb ib nbi vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u
xnb2 nb2 gb vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnb2c tail2 ib nb2 vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u
xnb3 nb3 gb vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnb3c tail3 ib nb3 vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* i_comp into tail2
xrc icomp gc vss rppd w=0.5u l=9.6u
xnci nci gc vss vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
xncic gc icomp nci vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
xnco nco gc vss vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
xncoc tail2 icomp nco vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u

.ends input_mirror
