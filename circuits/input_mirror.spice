* input_mirror: low-voltage nmos cascode mirrors into the three tails

.subckt input_mirror iff ib icomp tail1 tail2 tail3 vcasm vss

* i_ff to tail1, w/l 40 for 0.15 V V_DS,sat at 40 uA
* nine times the area of a 40 by 1 um pair for a third of its delta V_T: the copy's error is
* delta V_T gm/I, which moves with I_FF and temperature where one gain code cannot follow
* the cascodes stay at 40 by 1 um, their mismatch divides by the mirror's gm r_o
xnfi nfi iff vss vss sg13_hv_nmos w=120u l=3u ng=16 as=48p ad=48p ps=240.8u pd=240.8u
xnfic iff vcasm nfi vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xnfo nfo iff vss vss sg13_hv_nmos w=120u l=3u ng=16 as=48p ad=48p ps=240.8u pd=240.8u
xnfoc tail1 vcasm nfo vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u

* i_b to tail2 and tail3
* long devices, because a tail2 to tail3 mismatch leaves I_B uncancelled
xnbi nbi ib vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnbic ib vcasm nbi vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u
xnb2 nb2 ib vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnb2c tail2 vcasm nb2 vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u
xnb3 nb3 ib vss vss sg13_hv_nmos w=10u l=4u as=4p ad=4p ps=20.8u pd=20.8u
xnb3c tail3 vcasm nb3 vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* i_comp into tail2, nine times the area of a w/l 20 pair for a third of its mismatch
* the copy is 18/16 of the diode, and the gain dac takes 2/16 back out at its centre code
xnci nci icomp vss vss sg13_hv_nmos w=60u l=3u ng=16 as=24p ad=24p ps=120.8u pd=120.8u
xncic icomp vcasm nci vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u
xnco nco icomp vss vss sg13_hv_nmos w=67.5u l=3u ng=18 as=27p ad=27p ps=135.8u pd=135.8u
xncoc tail2 vcasm nco vss sg13_hv_nmos w=22.5u l=1u as=9p ad=9p ps=45.8u pd=45.8u

.ends input_mirror
