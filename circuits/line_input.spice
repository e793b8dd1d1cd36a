* line_input: the low-voltage iac pin, i_ac copied into xo
* i_ac enters an nmos diode at the pin, an nmos copy draws it from a pmos diode, and the
* pmos copy pushes it into xo. A 2 uA standing current holds the diode's gm up at a low i_ac,
* which the bandwidth row needs at i_ac = 1 uA and 125 C.

.subckt line_input iac xo vcasm vcasp vbp vdd vss

* pin diode and its copy
* w/l 222 holds the pin at or below 0.75 V at 62 uA, ss and -40 C
* nine times the 45 um2 that the pin voltage alone allows, for a third of its delta V_T: the
* copy error goes as 1/T in weak inversion, so the part that a gain code found at 27 C leaves
* at -40 and 125 C falls with the area; the pin pole, gm at i_ac + 2 uA over the bench's
* 0.5 pF and the gate capacitance, bounds it
xni ni iac vss vss sg13_hv_nmos w=300u l=1.35u ng=12 as=75p ad=75p ps=375u pd=375u
xno no iac vss vss sg13_hv_nmos w=300u l=1.35u ng=12 as=75p ad=75p ps=375u pd=375u

* both cascodes on gc, one V_GS of the wide xnd above the pin, so ni and no sit the same
* 0.1 to 0.35 V below the pin at every current and corner; on vcasm the pin's cascode fell
* into triode at a low current and 125 C, and the 0.2 V between ni and no was a 4 % copy
* error through the bottom devices' drain conductance
* w/l 20 against xnd's 200, so the pin's cascode keeps about 0.1 V across it at 1 uA;
* l = 2 um, so the 2 V between their drains moves their V_GS by a few mV only
xnic iac gc ni vss sg13_hv_nmos w=40u l=2u ng=2 as=10p ad=10p ps=50u pd=50u
xnoc pd gc no vss sg13_hv_nmos w=40u l=2u ng=2 as=10p ad=10p ps=50u pd=50u
xnd gc gc iac vss sg13_hv_nmos w=200u l=1u ng=8 as=50p ad=50p ps=250u pd=250u

* pmos mirror into xo, w/l 120 so vcasp leaves it saturated up to 62 uA
* at ss, 3.0 V, -40 C it still pushes 99.7 % of i_ac into xo at 2.75 V
xpi pi pd vdd vdd sg13_hv_pmos w=120u l=1u ng=6 as=30p ad=30p ps=150u pd=150u
xpic pd vcasp pi vdd sg13_hv_pmos w=60u l=0.5u ng=3 as=15p ad=15p ps=75u pd=75u
xpo po pd vdd vdd sg13_hv_pmos w=120u l=1u ng=6 as=30p ad=30p ps=150u pd=150u
xpoc xo vcasp po vdd sg13_hv_pmos w=60u l=0.5u ng=3 as=15p ad=15p ps=75u pd=75u

* standing current, 2 uA through xnd into the pin, which goes round the mirrors with i_ac and
* is taken back off at xo by a copy of a matched source, so every mirror carries i_ac + 2 uA
* and both cascodes of each mirror carry the same current
* both pmos sources are one size on vbp and cascoded on vcasp; w/l 1 against the 10 uA,
* w/l 5 vbp diode, 256 um2 for a small delta V_T
xps1 ps1 vbp vdd vdd sg13_hv_pmos w=16u l=16u as=6.4p ad=6.4p ps=32.8u pd=32.8u
xps1c gc vcasp ps1 vdd sg13_hv_pmos w=16u l=1u as=6.4p ad=6.4p ps=32.8u pd=32.8u
xps2 ps2 vbp vdd vdd sg13_hv_pmos w=16u l=16u as=6.4p ad=6.4p ps=32.8u pd=32.8u
xps2c nr vcasp ps2 vdd sg13_hv_pmos w=16u l=1u as=6.4p ad=6.4p ps=32.8u pd=32.8u
* 1:1 nmos mirror of the second source into xo, cascoded on vcasm like the input mirrors
* w/l 0.25 for a low gm/I, so its delta V_T moves the standing current little
xnr nrb nr vss vss sg13_hv_nmos w=8u l=32u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xnrc nr vcasm nrb vss sg13_hv_nmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xns nsb nr vss vss sg13_hv_nmos w=8u l=32u as=3.2p ad=3.2p ps=16.8u pd=16.8u
xnsc xo vcasm nsb vss sg13_hv_nmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u


.ends line_input
