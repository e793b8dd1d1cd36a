* gain_dac: binary copies of i_comp/1024 taken back out of tail2

.subckt gain_dac icomp tail g0 g1 g2 g3 g4 g5 g6 g7 vcasm vdd vss

* i_comp/16, one finger of the input mirror's icomp diode, cascoded like its copies
xnf nf icomp vss vss sg13_hv_nmos w=3.75u l=3u as=1.5p ad=1.5p ps=8.3u pd=8.3u
xnfc vpg vcasm nf vss sg13_hv_nmos w=1.25u l=1u as=0.5p ad=0.5p ps=3.3u pd=3.3u

* pmos diode of 64 units, so a unit carries i_comp/1024
xpd vpg vpg vdd vdd sg13_hv_pmos w=64u l=4u ng=64 as=25.6p ad=25.6p ps=128.8u pd=128.8u

* bit k is 2^k units of the diode's own finger, so the ratio holds over temperature.
* The copies are sourced into tail2 and subtract from the input mirror's 18/16 copy of
* i_comp. A bit at vdd dumps its copy, so the gain rises with the code, and the fixed
* unit makes the centre code 128 take exactly 2/16 back out.
xu0 u0 vpg vdd vdd sg13_hv_pmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xu1 u1 vpg vdd vdd sg13_hv_pmos w=2u l=4u ng=2 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xu2 u2 vpg vdd vdd sg13_hv_pmos w=4u l=4u ng=4 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xu3 u3 vpg vdd vdd sg13_hv_pmos w=8u l=4u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xu4 u4 vpg vdd vdd sg13_hv_pmos w=16u l=4u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xu5 u5 vpg vdd vdd sg13_hv_pmos w=32u l=4u ng=32 as=12.8p ad=12.8p ps=64.8u pd=64.8u
xu6 u6 vpg vdd vdd sg13_hv_pmos w=64u l=4u ng=64 as=25.6p ad=25.6p ps=128.8u pd=128.8u
xu7 u7 vpg vdd vdd sg13_hv_pmos w=128u l=4u ng=128 as=51.2p ad=51.2p ps=256.8u pd=256.8u
xuf tail vpg vdd vdd sg13_hv_pmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* steering, a bit at vss sends its copy to tail and at vdd dumps it to vss.
* Every unit keeps conducting, so no node floats between two off devices, which
* left the operating point unsolved at -40 C with i_comp at zero.
xs0 tail g0 u0 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd0 u0 g0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs1 tail g1 u1 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd1 u1 g1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs2 tail g2 u2 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd2 u2 g2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs3 tail g3 u3 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd3 u3 g3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs4 tail g4 u4 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd4 u4 g4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs5 tail g5 u5 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd5 u5 g5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs6 tail g6 u6 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd6 u6 g6 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xs7 tail g7 u7 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xd7 u7 g7 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends gain_dac
