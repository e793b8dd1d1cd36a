* offset_dac: binary copies of the ptat unit, steered between the trim resistors at a and b

.subckt offset_dac a b vpt d0 d1 d2 d3 d4 d5 d6 vdd vss

* ptat units of iptat/16, long for matching at 62.5 nA
* bit k is 2^k fingers of the unit, whose mismatch scales with its area as 2^k units' would
xu0 s0 vpt vdd vdd sg13_hv_pmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xu1 s1 vpt vdd vdd sg13_hv_pmos w=2u l=8u ng=2 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xu2 s2 vpt vdd vdd sg13_hv_pmos w=4u l=8u ng=4 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xu3 s3 vpt vdd vdd sg13_hv_pmos w=8u l=8u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xu4 s4 vpt vdd vdd sg13_hv_pmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xu5 s5 vpt vdd vdd sg13_hv_pmos w=32u l=8u ng=32 as=12.8p ad=12.8p ps=64.8u pd=64.8u
xu6 s6 vpt vdd vdd sg13_hv_pmos w=64u l=8u ng=64 as=25.6p ad=25.6p ps=128.8u pd=128.8u

* one fixed unit on b, so the centre code 64 puts 64 units on each side
xuf b vpt vdd vdd sg13_hv_pmos w=1u l=8u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* steering, a bit at vdd sends its copy to a and at vss to b
* the copy's drain node rises until the on switch conducts, with volts of headroom left
xa0 s0 d0 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb0 b d0 s0 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa1 s1 d1 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb1 b d1 s1 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa2 s2 d2 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb2 b d2 s2 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa3 s3 d3 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb3 b d3 s3 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa4 s4 d4 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb4 b d4 s4 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa5 s5 d5 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb5 b d5 s5 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xa6 s6 d6 a vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb6 b d6 s6 vdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends offset_dac
